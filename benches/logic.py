#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/tdt_ctrl.sv", ROOT / "model/tdt_analog_model.sv", ROOT / "benches/logic_tb.sv"]
TOP = "logic_tb"

BOLTZMANN_OVER_Q = 8.617333262e-5
TRIM_CODES = 32
FIGURES = ("checks", "conversions", "clock_cycles", "failures")


class LogicError(Exception):
    pass


# NOMINAL TABLES
def nominal_tables():
    """Model tables from the design's nominal figures, since the logic needs a plausible bitstream and no more.

    Vbe falls 2 mV/C from 0.65 V at 27 C, dVbe is kT/q ln 8, and alpha is 10 at trim code 16 with steps of
    0.288%, flat in temperature. The readout rows reach past -40 and 105 C on both sides."""
    lines = ["readout 33"]
    for celsius in range(-50, 111, 5):
        vbe = 0.65 - 2e-3 * (celsius - 27)
        dvbe = BOLTZMANN_OVER_Q * (celsius + 273.15) * math.log(8)
        lines.append(f"{celsius:.4f} {vbe:.9g} {dvbe:.9g}")
    lines.append("alpha 1")
    alphas = [10.0 * (1 + 0.00288 * (code - 16)) for code in range(TRIM_CODES)]
    lines.append("27.0000 " + " ".join(f"{alpha:.9g}" for alpha in alphas))
    return "\n".join(lines) + "\n"


# BENCH OUTPUT
def parse_output(text):
    """Figures and failed checks of logic_tb. Every line must be known, and the failures figure must count the
    FAIL lines, so a bench that stops early or prints garbage can't pass as zero."""
    figures = {}
    failed = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("FAIL "):
            failed.append(stripped)
            continue
        if re.fullmatch(r"sweep -?\d+\.\d C code \d+", stripped):
            continue
        found = re.fullmatch(r"(\w+) = (\d+)", stripped)
        if not found or found[1] not in FIGURES:
            raise LogicError(f"unparsed line from the bench: {stripped}")
        if found[1] in figures:
            raise LogicError(f"the bench printed {found[1]} twice")
        figures[found[1]] = int(found[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"the bench printed no {', '.join(missing)}; it did not finish")
    if figures["failures"] != len(failed):
        raise LogicError(f"the bench counts {figures['failures']} failures but printed {len(failed)}")
    return figures, failed


# BENCH
def run_bench(directory, sources=SOURCES, top=TOP):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    tables = directory / "logic_tables.txt"
    tables.write_text(nominal_tables())
    binary = directory / f"{top}.vvp"
    log = directory / "logic.log"

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)]
                                  + [str(source) for source in sources],
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("iverilog is not on PATH") from None
    (directory / "logic_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-800:]}")

    # The bench ends itself after a fixed count of clock cycles. This time-out only catches a simulator that hangs.
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+tables={tables}"], cwd=directory,
                                capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise LogicError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError("vvp hung for 30 minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode}: {(result.stdout + result.stderr).strip()[-800:]}")
    return parse_output(result.stdout)


def main(arguments):
    if arguments:
        raise LogicError("usage: logic.py, under signoff")
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise LogicError("$SIGNOFF_DIR is not set; the bench runs under signoff")

    started = time.monotonic()
    figures, failed = run_bench(directory)
    for line in failed:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
