#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches/reset_tb.sv"
SCENARIOS = 8
VVP_TIMEOUT_S = 300


class ResetError(Exception):
    pass


def read_figures(text):
    """checks, launched and unknown_outputs as the testbench prints them at its end."""
    figures = {}
    for name in ("checks", "launched", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ResetError(f"the testbench printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise ResetError("the testbench made no check")
    if figures["unknown_outputs"] == 0 and figures["launched"] != SCENARIOS:
        raise ResetError(f"only {figures['launched']} of {SCENARIOS} scenarios launched a conversion")
    return figures


def run(rtl, work):
    if not rtl.is_file():
        raise ResetError(f"no RTL file {rtl}")
    binary = work / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(rtl), str(TESTBENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=VVP_TIMEOUT_S)
    (work / "reset_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetError(f"vvp failed:\n{simulated.stdout}{simulated.stderr}")
    for line in simulated.stdout.splitlines():
        if line.startswith("unknown "):
            print(line, file=sys.stderr)
    return read_figures(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description="Reset test of tdt_ctrl in Icarus")
    parser.add_argument("rtl", nargs="?", type=Path, default=ROOT / "rtl/tdt_ctrl.sv")
    arguments = parser.parse_args()

    try:
        if os.environ.get("SIGNOFF_DIR"):
            figures = run(arguments.rtl.resolve(), Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as work:
                figures = run(arguments.rtl.resolve(), Path(work))
    except (ResetError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
