"""Datasheet plots from the run folders of signoff's benches (make plots)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 110


def columns(path, count):
    """Rows of wrdata output, keeping one x column and every y column."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise SystemExit(f"{path}:{number}: {len(words)} columns, not {2 * count}")
        values = [float(word) for word in words]
        rows.append([values[0]] + values[1::2])
    if len(rows) < 10:
        raise SystemExit(f"{path}: only {len(rows)} rows")
    return list(zip(*rows))


def wakeup(folder, output):
    time, vres, icore, en_level = columns(Path(folder) / "wakeup.txt", 3)
    figure, left = plt.subplots(figsize=SIZE)
    micro = [t * 1e6 for t in time]
    left.plot(micro, [v * 1e3 for v in vres], color="tab:blue", label="dVbe of the core (V across R)")
    left.set_xlabel("time (us)")
    left.set_ylabel("dVbe (mV)")
    left.set_xlim(4, 10)
    right = left.twinx()
    right.plot(micro, icore, color="tab:orange", label="core supply current")
    right.set_ylabel("current (uA)")
    edge = next(t for t, level in zip(micro, en_level) if level > 0.5)
    left.axvline(edge, color="grey", linestyle=":", label="en rises")
    left.legend(loc="lower right", fontsize=8)
    right.legend(loc="center right", fontsize=8)
    left.set_title("Wake-up of tdt_core from en, tt, 27 C (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def ptat_loop(folder, output):
    frequency, gain_db, phase_deg = columns(Path(folder) / "ptat_loop_ac.txt", 2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.semilogx(frequency, gain_db)
    top.axhline(0, color="grey", linestyle=":")
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase_deg)
    bottom.axhline(-180, color="grey", linestyle=":")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("PTAT loop gain, tt, 27 C (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def accuracy(folder, output):
    """Trimmed error against temperature, one line a sample, from every accuracy run under folder."""
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    figure, axes = plt.subplots(figsize=SIZE)
    runs = sorted(Path(folder).glob("*_sample_*/accuracy_sweep.txt"))
    if not runs:
        raise SystemExit(f"no accuracy_sweep.txt under {folder}")
    seen = set()
    for path in runs:
        corner = path.parent.name.rsplit("_sample_", 1)[0]
        if corner not in colours:
            raise SystemExit(f"{path}: unknown corner {corner}")
        celsius, error = [], []
        for line in path.read_text().splitlines():
            if line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2:
                raise SystemExit(f"{path}: garbled line {line!r}")
            celsius.append(float(words[0]))
            error.append(float(words[1]))
        axes.plot(celsius, error, color=colours[corner], linewidth=0.6, alpha=0.7,
                  label=corner if corner not in seen else None)
        seen.add(corner)
    for limit in (-3.0, 3.0):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("junction temperature (C)")
    axes.set_ylabel("reading - T after trim (C)")
    axes.set_title(f"Trimmed error, {len(runs)} runs (model fed from transistor block runs)", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["wakeup", "ptat_loop", "accuracy"])
    parser.add_argument("folder", help="run folder of the bench (for accuracy, the folder that holds CORNER_sample_N)")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    {"wakeup": wakeup, "ptat_loop": ptat_loop, "accuracy": accuracy}[options.plot](options.folder, options.output)


if __name__ == "__main__":
    main(sys.argv[1:])
