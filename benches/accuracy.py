#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import block_runs

ROOT = Path(__file__).resolve().parents[1]
FRONT_DECK = ROOT / "benches/accuracy_front.sp"
READOUT_DECK = ROOT / "benches/accuracy_readout.sp"
PACKET_DECK = ROOT / "benches/accuracy_packets.sp"
INTEGRATOR = ROOT / "spice/tdt_integrator.spice"
MODEL = ROOT / "build/model/accuracy_tb.vvp"
MODEL_SOURCES = [ROOT / "rtl/tdt_ctrl.sv", ROOT / "model/tdt_analog_model.sv", ROOT / "benches/accuracy_tb.sv"]
TRIM_SCRIPT = ROOT / "trim/tdt_trim.py"
READING_FILE = ROOT / "trim/reading.toml"

BOLTZMANN_OVER_Q = 8.617333262e-5
DECISIONS = 1023
TRIM_CODES = 32
UNTRIMMED = 16
TRIM_TEMPERATURE_C = 30.0
RANGE_C = (-40.0, 105.0)
GRID_STEP_C = 0.25
TOLERANCE_C = 0.01
AC_FREQUENCY = 1e4
AC_CURRENT = 1e-6
MEASURED_CODES = (0, 1, 2, 4, 8, 16)

FIELDS = {"readout": 4, "alphacap": 5, "cv": 1, "transient": 4, "packet": 7}


class AccuracyError(Exception):
    pass


# SPICE RESULTS
def parse_spice(text):
    """The tagged lines that the readout and packet decks echo, from their two logs read as one. Any ngspice
    error or failed measure voids the run."""
    try:
        results = block_runs.parse_spice(text, tuple(FIELDS), FIELDS)
    except block_runs.BlockRunError as error:
        raise AccuracyError(str(error)) from None
    if len(results["cv"]) != 1:
        raise AccuracyError("ngspice printed Cv more than once")
    return results


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def check_running(celsius, vbe, dvbe):
    """A core in its zero-current state leaves Vbe far below its trend and dVbe off kT/q ln 8."""
    ratio = dvbe / (thermal_voltage(celsius) * math.log(8))
    if not 0.9 < ratio < 1.1:
        raise AccuracyError(f"core off at {celsius:g} C: dVbe {dvbe * 1e3:.2f} mV is {ratio:.3f} of kT/q ln 8")
    expected = 0.71 - 1.75e-3 * (celsius - 30)
    if abs(vbe - expected) > 0.1:
        raise AccuracyError(f"core off at {celsius:g} C: Vbe {vbe:.4f} V, its trend gives {expected:.3f} V")


def readout_table(rows):
    """Vbe and dVbe of the readout pair, checked point by point and step by step."""
    table = sorted((row[0], row[1], row[2]) for row in rows)
    temperatures = [row[0] for row in table]
    if len(set(temperatures)) != len(temperatures):
        raise AccuracyError("a readout temperature is repeated")
    if temperatures[0] > RANGE_C[0] or temperatures[-1] < RANGE_C[1]:
        raise AccuracyError(f"readout points span {temperatures[0]:g} to {temperatures[-1]:g} C, not the range")
    for celsius, vbe, dvbe in table:
        check_running(celsius, vbe, dvbe)
    for (low, vbe_low, _), (high, vbe_high, _) in zip(table, table[1:]):
        if high - low > 5.0 + 1e-9:
            raise AccuracyError(f"readout points {low:g} and {high:g} C are more than 5 C apart")
        slope = (vbe_high - vbe_low) / (high - low)
        if not -3e-3 < slope < -1e-3:
            raise AccuracyError(f"core off near {high:g} C: Vbe moves {slope * 1e3:.2f} mV/C from {low:g} C")
    return table


def readout_at(table, celsius):
    for (low, vbe_low, dvbe_low), (high, vbe_high, dvbe_high) in zip(table, table[1:]):
        if low <= celsius <= high:
            weight = (celsius - low) / (high - low)
            return vbe_low + weight * (vbe_high - vbe_low), dvbe_low + weight * (dvbe_high - dvbe_low)
    raise AccuracyError(f"{celsius:g} C is outside the readout table")


# CAPACITANCES
def alpha_capacitances(rows):
    """alpha*Cv at every trim code, from the AC current that a driven QR1 emitter pushes through the top plates.

    Code 0 and one code for each bit are measured, and each bit adds the difference of its own code from code 0.
    The units of every bit are repeated 7.2 fF caps, so each bit must come out twice the one below it."""
    measured = {}
    omega = 2 * math.pi * AC_FREQUENCY
    for code, current_re, current_im, emitter_re, emitter_im in rows:
        emitter = complex(emitter_re, emitter_im)
        current = complex(current_re, current_im)
        if abs(emitter) == 0:
            raise AccuracyError(f"no AC on the QR1 emitter at trim code {code:g}")
        # the emitter's own small-signal resistance, kT/q over its current, tells a core that is off
        bias = thermal_voltage(TRIM_TEMPERATURE_C) * AC_CURRENT / abs(emitter)
        if not 1e-6 < bias < 20e-6:
            raise AccuracyError(f"core off in the capacitance run at trim code {code:g}: QR1 carries {bias * 1e6:.3g} uA")
        capacitance = (current / (1j * omega) / emitter).real
        if capacitance <= 0:
            raise AccuracyError(f"alpha*Cv at trim code {code:g} comes out {capacitance:.4g} F")
        measured[int(code)] = capacitance
    if sorted(measured) != sorted(MEASURED_CODES):
        raise AccuracyError(f"alpha*Cv measured at codes {sorted(measured)}, not {list(MEASURED_CODES)}")

    units = [measured[1 << bit] - measured[0] for bit in range(5)]
    for bit in range(1, 5):
        if not 0.9 < units[bit] / (units[0] * (1 << bit)) < 1.1:
            raise AccuracyError(f"trim bit {bit} adds {units[bit]:.4g} F against {units[0]:.4g} F for bit 0")
    if units[0] <= 0:
        raise AccuracyError(f"trim bit 0 adds {units[0]:.4g} F")
    return [measured[0] + sum(units[bit] for bit in range(5) if code >> bit & 1) for code in range(TRIM_CODES)]


# PACKETS
def effective_alpha(celsius, vbe, dvbe, packets, capacitances, cv, high):
    """alpha at every trim code, as (charge of the alpha*Cv packet / dVbe) / (charge of the Cv packet / Vbe).

    Each packet is the swing of both bottom plates between the end of the phase 1 before it and the end of its
    phase 2, times their caps, so the settling of the selected cap and the drift of the held one both count."""
    alpha_swings = []
    cv_swings = []
    for cycle, select, alpha_start, alpha_stop, cv_start, cv_stop in packets:
        if cycle < 2:
            continue
        alpha_swing = alpha_start - alpha_stop
        cv_swing = cv_start - cv_stop
        if select > high / 2:
            if not 0.9 < -cv_swing / vbe < 1.1 or abs(alpha_swing) > 0.1 * dvbe:
                raise AccuracyError(f"cycle {cycle:g} at {celsius:g} C selected Cv, but the plates moved "
                                    f"{alpha_swing * 1e3:.3f} mV and {cv_swing * 1e3:.3f} mV")
            cv_swings.append((alpha_swing, cv_swing))
        else:
            if not 0.8 < alpha_swing / dvbe < 1.2 or abs(cv_swing) > 0.01 * vbe:
                raise AccuracyError(f"cycle {cycle:g} at {celsius:g} C selected alpha*Cv, but the plates moved "
                                    f"{alpha_swing * 1e3:.3f} mV and {cv_swing * 1e3:.3f} mV")
            alpha_swings.append((alpha_swing, cv_swing))
    if not alpha_swings or not cv_swings:
        raise AccuracyError(f"the packets at {celsius:g} C hold {len(alpha_swings)} alpha*Cv and {len(cv_swings)} "
                            "Cv packets after the first cycle; both are needed")

    row = []
    for capacitance in capacitances:
        alpha_charge = sum(capacitance * a + cv * c for a, c in alpha_swings) / len(alpha_swings)
        cv_charge = -sum(capacitance * a + cv * c for a, c in cv_swings) / len(cv_swings)
        row.append((alpha_charge / dvbe) / (cv_charge / vbe))
    return row


def alpha_table(results, readout, capacitances):
    cv = results["cv"][0][0]
    if not 0.1e-12 < cv < 1e-12:
        raise AccuracyError(f"Cv reads {cv:.4g} F")
    starts = {celsius: (e1, e8) for celsius, e1, e8, _ in results["transient"]}
    high = float(environment("SIGNOFF_VDD"))
    table = []
    for celsius in sorted(starts):
        e1, e8 = starts[celsius]
        check_running(celsius, e1, e1 - e8)
        vbe, dvbe = readout_at(readout, celsius)
        if abs(e1 - vbe) > 1e-3 or abs((e1 - e8) - dvbe) > 1e-4:
            raise AccuracyError(f"the packet run at {celsius:g} C starts from another core state than the "
                                f"readout sweep: Vbe {e1:.5f} against {vbe:.5f} V")
        packets = [row[1:] for row in results["packet"] if row[0] == celsius]
        table.append((celsius, effective_alpha(celsius, e1, e1 - e8, packets, capacitances, cv, high)))
    return table


def write_tables(path, readout, alphas):
    with open(path, "w") as handle:
        handle.write(f"readout {len(readout)}\n")
        for celsius, vbe, dvbe in readout:
            handle.write(f"{celsius:.4f} {vbe:.9g} {dvbe:.9g}\n")
        handle.write(f"alpha {len(alphas)}\n")
        for celsius, row in alphas:
            handle.write(f"{celsius:.4f} " + " ".join(f"{alpha:.9g}" for alpha in row) + "\n")


# MODEL
class Model:
    """Conversions of the real-number model with tdt_ctrl in Icarus Verilog, a batch of jobs a run."""

    def __init__(self, tables, directory, plusargs=(), binary=MODEL):
        if not binary.exists():
            raise AccuracyError(f"{binary.relative_to(ROOT)} is missing; run make all")
        built = binary.stat().st_mtime
        for source in MODEL_SOURCES:
            if source.stat().st_mtime > built:
                raise AccuracyError(f"{binary.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; run make all")
        self.binary = binary
        self.tables = tables
        self.plusargs = list(plusargs)
        self.jobs = Path(directory) / "accuracy_jobs.txt"
        self.seconds = 0.0
        self.conversions = 0

    def convert(self, temperatures, trim):
        started = time.monotonic()
        with open(self.jobs, "w") as handle:
            for celsius in temperatures:
                handle.write(f"{celsius:.6f} {trim}\n")
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+tables={self.tables}", f"+jobs={self.jobs}",
                                 *self.plusargs], capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or "conversions =" not in result.stdout:
            raise AccuracyError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
        codes = [int(found[1]) for found in re.finditer(r"^conversion \S+ \d+ (\d+)$", result.stdout, re.M)]
        if len(codes) != len(temperatures):
            raise AccuracyError(f"the model converted {len(codes)} of {len(temperatures)} jobs")
        self.seconds += time.monotonic() - started
        self.conversions += len(codes)
        return codes


def load_reading():
    with open(READING_FILE, "rb") as handle:
        reading = tomllib.load(handle)
    return lambda code: reading["slope_c"] * code / DECISIONS + reading["offset_c"]


def worst_error(convert, reading, low=RANGE_C[0], high=RANGE_C[1], step=GRID_STEP_C, tolerance=TOLERANCE_C,
                codes=None):
    """Worst |reading - T| over the range, found on a grid and refined where a code changes.

    Inside an interval whose end codes are a and b, no reading is below reading(a) or above reading(b), since
    the code rises with temperature. That bounds the error between samples, and intervals are halved until no
    bound exceeds the worst sampled error by more than the tolerance. The bound is returned, and the codes of
    every temperature converted are left in codes when a dictionary is given."""
    count = round((high - low) / step)
    grid = [low + (high - low) * index / count for index in range(count + 1)]
    codes = {} if codes is None else codes
    codes.update(zip(grid, convert(grid)))
    while True:
        ordered = sorted(codes)
        for first, second in zip(ordered, ordered[1:]):
            if codes[second] < codes[first]:
                raise AccuracyError(f"the code falls from {codes[first]} at {first:.3f} C to {codes[second]} "
                                    f"at {second:.3f} C")
        sampled = max(abs(reading(codes[celsius]) - celsius) for celsius in ordered)
        bounds = [(max(abs(reading(codes[second]) - first), abs(reading(codes[first]) - second)), first, second)
                  for first, second in zip(ordered, ordered[1:])]
        split = [(first + second) / 2 for bound, first, second in bounds
                 if bound > sampled + tolerance and second - first > tolerance / 4]
        if not split:
            worst = max(bounds)
            return worst[0], (worst[1] + worst[2]) / 2
        codes.update(zip(split, convert(split)))


def run_trim(code, used):
    """The production trim script, as a tester calls it."""
    result = subprocess.run([sys.executable, str(TRIM_SCRIPT), str(code), str(used)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AccuracyError(f"the trim script refused code {code} at trim {used}: {result.stderr.strip()}")
    text = result.stdout.strip()
    if not text.isdigit() or not 0 <= int(text) < TRIM_CODES:
        raise AccuracyError(f"the trim script answered {text!r}")
    return int(text)


# READING CONSTANTS
def fit_reading(readout, alphas, trim=UNTRIMMED, residue=0.0):
    """Reading constants from the continuous density of a typical part's tables.

    The line T = slope * mu + offset has the least worst error over the range. The trim aims at the reading that
    this part gives at 30 C, so a trimmed part keeps the line centred on its curvature. The offset returned holds
    half a code. residue is what the integrator leaves on vint every cycle, in volts on Cv as the packets are,
    which the loop balances like a packet."""
    def density(celsius):
        vbe, dvbe = readout_at(readout, celsius)
        alpha = alpha_at(alphas, celsius, trim)
        return (alpha * dvbe + residue) / (vbe + alpha * dvbe)

    temperatures = [RANGE_C[0] + 0.25 * index for index in range(round((RANGE_C[1] - RANGE_C[0]) / 0.25) + 1)]
    densities = [density(celsius) for celsius in temperatures]

    def spread(slope):
        residuals = [slope * mu - celsius for celsius, mu in zip(temperatures, densities)]
        return max(residuals), min(residuals)

    def width(slope):
        top, bottom = spread(slope)
        return top - bottom

    low, high = 300.0, 1500.0
    for _ in range(200):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if width(first) < width(second):
            high = second
        else:
            low = first
    slope = (low + high) / 2
    top, bottom = spread(slope)
    offset = -(top + bottom) / 2
    trim_reading = slope * density(TRIM_TEMPERATURE_C) + offset
    return slope, offset - 0.5 * slope / DECISIONS, trim_reading, (top - bottom) / 2


def alpha_at(alphas, celsius, trim):
    if celsius <= alphas[0][0]:
        return alphas[0][1][trim]
    for (low, row_low), (high, row_high) in zip(alphas, alphas[1:]):
        if celsius <= high:
            weight = (celsius - low) / (high - low)
            return row_low[trim] + weight * (row_high[trim] - row_low[trim])
    return alphas[-1][1][trim]


def read_tables(path):
    try:
        words = Path(path).read_text().split()
        position = 0
        if words[position] != "readout":
            raise ValueError("no readout table")
        count = int(words[position + 1])
        position += 2
        readout = [tuple(float(word) for word in words[position + 3 * row: position + 3 * row + 3])
                   for row in range(count)]
        position += 3 * count
        if words[position] != "alpha":
            raise ValueError("no alpha table")
        count = int(words[position + 1])
        position += 2
        alphas = []
        for _ in range(count):
            alphas.append((float(words[position]), [float(word) for word in words[position + 1: position + 33]]))
            position += 33
        if position != len(words) or any(len(row) != TRIM_CODES for _, row in alphas):
            raise ValueError("rows of the wrong length")
    except (OSError, ValueError, IndexError) as error:
        raise AccuracyError(f"{path}: {error}") from None
    return readout, alphas


# BENCH
def write_deck(directory, header, netlist, name, deck, integrator=False):
    """One of the two decks of a sample: the kit's header and the cells, then the shared front part, then the
    deck's own part. Both include the same front part first, so its devices draw the same mismatch in both."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    path = Path(directory) / f"{name}.sp"
    path.write_text(f"tokdietherm accuracy {name}, {corner} sample {seed}\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    + (f".include {INTEGRATOR}\n" if integrator else "")
                    + f".include {FRONT_DECK}\n"
                    f".include {deck}\n"
                    ".end\n")
    return path


def run_spice(deck, directory):
    log = Path(deck).with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise AccuracyError(f"ngspice exited with {result.returncode}; see {log}")
    return text


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise AccuracyError(f"${name} is not set; the bench runs under signoff")
    return value


@dataclass
class Characterisation:
    results: dict
    readout: list
    alphas: list
    tables: Path
    blocks: dict
    plusargs: list
    spice_seconds: float


def characterise(directory, header, netlist):
    """Tables and parameters of the model from the block runs of this corner and sample."""
    started = time.monotonic()
    readout_log = run_spice(write_deck(directory, header, netlist, "accuracy_readout", READOUT_DECK), directory)
    packet_log = run_spice(write_deck(directory, header, netlist, "accuracy_packets", PACKET_DECK, integrator=True),
                           directory)
    results = parse_spice(readout_log + packet_log)
    readout = readout_table(results["readout"])
    capacitances = alpha_capacitances(results["alphacap"])
    alphas = alpha_table(results, readout, capacitances)
    tables = Path(directory) / "accuracy_tables.txt"
    write_tables(tables, readout, alphas)
    spice_seconds = time.monotonic() - started

    blocks = block_runs.run(directory, header, netlist, float(environment("SIGNOFF_TEMP")),
                            float(environment("SIGNOFF_VDD")))
    plusargs = block_runs.plusargs(blocks, results["cv"][0][0])
    (Path(directory) / "model_plusargs.txt").write_text("\n".join(plusargs) + "\n")
    return Characterisation(results, readout, alphas, tables, blocks, plusargs, spice_seconds)


def write_sweep(path, codes, reading):
    """Trimmed reading minus temperature at every converted temperature, for the datasheet's plot."""
    lines = ["# celsius error_c (trimmed reading - T, model)"]
    lines += [f"{celsius:.4f} {reading(codes[celsius]) - celsius:.4f}" for celsius in sorted(codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    if arguments[:1] == ["--fit"]:
        if len(arguments) != 3:
            raise AccuracyError("usage: accuracy.py --fit TABLES PLUSARGS")
        readout, alphas = read_tables(arguments[1])
        residue = block_runs.residue(block_runs.read_plusargs(arguments[2]))
        slope, offset, trim_reading, worst = fit_reading(readout, alphas, residue=residue)
        print(f"slope_c = {slope:.2f}")
        print(f"offset_c = {offset:.4f}")
        print(f"trim_reading_c = {trim_reading:.3f}")
        print(f"fit_worst_c = {worst:.3f}")
        return
    if arguments:
        raise AccuracyError("usage: accuracy.py (under signoff), or accuracy.py --fit TABLES PLUSARGS")

    directory = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    started = time.monotonic()
    channel = characterise(directory, header, netlist)
    results, readout, alphas = channel.results, channel.readout, channel.alphas

    model = Model(channel.tables, directory, channel.plusargs)
    reading = load_reading()
    untrimmed, untrimmed_at = worst_error(lambda temperatures: model.convert(temperatures, UNTRIMMED), reading)
    code = model.convert([TRIM_TEMPERATURE_C], UNTRIMMED)[0]
    trim = run_trim(code, UNTRIMMED)
    trimmed_codes = {}
    trimmed, trimmed_at = worst_error(lambda temperatures: model.convert(temperatures, trim), reading,
                                      codes=trimmed_codes)
    write_sweep(Path(directory) / "accuracy_sweep.txt", trimmed_codes, reading)

    vbe, dvbe = readout_at(readout, TRIM_TEMPERATURE_C)
    figures = {
        "error_trimmed_c": trimmed,
        "error_untrimmed_c": untrimmed,
        "worst_trimmed_at_c": trimmed_at,
        "worst_untrimmed_at_c": untrimmed_at,
        "code_30c": code,
        "trim": trim,
        "alpha_16_30c": alpha_at(alphas, TRIM_TEMPERATURE_C, UNTRIMMED),
        "vbe_30c_v": vbe,
        "dvbe_30c_mv": dvbe * 1e3,
        "woken_points": sum(row[3] > 0 for row in results["readout"] + results["transient"]),
        **block_runs.figures(channel.blocks),
        "conversions": model.conversions,
        "spice_s": channel.spice_seconds,
        "model_s": model.seconds,
        "run_s": time.monotonic() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (AccuracyError, block_runs.BlockRunError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
