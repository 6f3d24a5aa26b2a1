#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import accuracy
import block_runs
import conversion_figures

ROOT = Path(__file__).resolve().parents[1]
CONVERSION_DECK = ROOT / "benches/conversion.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_129 = ROOT / "build/model/accuracy_tb_129.vvp"
MODEL_CYCLES = 129
AGREEMENT_C = 27.0
DESIGN_ALPHA = 10.0


class AgreementError(Exception):
    pass


# TRANSISTOR CONVERSION
def conversion_deck(text, root):
    """benches/conversion.sp for a run outside signoff's deck runner, with its trim code and its cycle count.

    Its title gives way to ours, its includes and its control binary are taken from the project, and the
    trim code is read from the drivers of its trim pins."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise AgreementError("the conversion deck is empty")
    body = "\n".join(lines[1:]) + "\n"

    includes = re.findall(r"^\.include \.\./spice/\S+$", body, re.M)
    if not includes:
        raise AgreementError("the conversion deck includes nothing from spice/")
    body = re.sub(r"^\.include \.\./spice/", f".include {root}/spice/", body, flags=re.M)

    controls = re.findall(r"\$ROOT/build/rtl/tdt_ctrl_(\d+)\.vvp", body)
    if len(controls) != 1:
        raise AgreementError(f"the conversion deck names {len(controls)} control binaries, not one")
    body = body.replace("$ROOT/", f"{root}/")

    trim = 0
    for bit in range(5):
        found = re.findall(rf"^xbt{bit} (trim[hl])_src ", body, re.M)
        if len(found) != 1:
            raise AgreementError(f"the conversion deck drives trim{bit} {len(found)} times")
        if found[0] == "trimh":
            trim |= 1 << bit
    return body, trim, int(controls[0])


def kit_cells(texts, netlist, library):
    """The kit's standard cells that the texts instantiate and the cell netlist does not hold.

    signoff gives a command bench the cells that its listed blocks use, and the conversion deck drives its pins
    through buffers of its own, which signoff puts in only for a plain deck."""
    used = set()
    for text in texts:
        for line in text.splitlines():
            if line[:1] in "xX":
                used.update(re.findall(r"\b(sky130_fd_sc_hd__\w+)", line.split("$")[0]))
    held = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    found = []
    for name in sorted(used - held):
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b[^\n]*", library, re.M | re.S | re.I)
        if not match:
            raise AgreementError(f"the kit's standard cells hold no {name}")
        found.append(match.group(0))
    return "".join(block + "\n" for block in found)


def write_conversion(directory, header, netlist):
    body, trim, cycles = conversion_deck(CONVERSION_DECK.read_text(), ROOT)
    texts = [body] + [Path(path).read_text() for path in re.findall(r"^\.include (\S+)$", body, re.M)]
    library = Path(accuracy.environment("PDK_ROOT")) / KIT_CELLS
    try:
        cells = kit_cells(texts, Path(netlist).read_text(), library.read_text())
    except OSError as error:
        raise AgreementError(f"can't read the cells: {error}") from None
    kit = Path(directory) / "agreement_kit_cells.spice"
    kit.write_text(cells)

    corner = os.environ.get("SIGNOFF_CORNER", "")
    path = Path(directory) / "agreement_conversion.sp"
    path.write_text(f"tokdietherm agreement, transistor conversion at {corner}\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    f".include {kit}\n"
                    + body)
    return path, trim, cycles


def run_conversion(deck, directory):
    log = Path(directory) / "agreement_conversion.log"
    waveforms = Path(directory) / "conversion.txt"
    waveforms.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3 * 3600)
    if result.returncode != 0:
        raise AgreementError(f"ngspice exited with {result.returncode}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.strip().startswith("Error"):
            raise AgreementError(f"ngspice: {line.strip()}; see {log}")
    return waveforms


def transistor_code(waveforms, vdd, decisions):
    try:
        waves = conversion_figures.read_waveforms(str(waveforms), conversion_figures.COLUMNS)
        figures = conversion_figures.conversion_figures(waves, vdd, DESIGN_ALPHA, decisions)
    except conversion_figures.FigureError as error:
        raise AgreementError(f"transistor conversion: {error}") from None
    return figures["code"]


# FIGURES
def agreement(model_code, transistor_code, decisions):
    for name, code in (("model", model_code), ("transistor", transistor_code)):
        if not isinstance(code, int) or not 0 <= code <= decisions:
            raise AgreementError(f"the {name} code {code!r} is not a count of {decisions} decisions")
    model = model_code / decisions
    transistors = transistor_code / decisions
    return {
        "density_delta": abs(model - transistors),
        "density_model": model,
        "density_transistors": transistors,
        "code_model": model_code,
        "code_transistors": transistor_code,
    }


def main():
    directory = accuracy.environment("SIGNOFF_DIR")
    header = accuracy.environment("SIGNOFF_HEADER")
    netlist = accuracy.environment("SIGNOFF_NETLIST")
    vdd = float(accuracy.environment("SIGNOFF_VDD"))
    celsius = float(accuracy.environment("SIGNOFF_TEMP"))
    if abs(celsius - AGREEMENT_C) > 1e-6:
        raise AgreementError(f"corner {os.environ.get('SIGNOFF_CORNER')} is at {celsius:g} C; the model is "
                             f"compared with the transistors at {AGREEMENT_C:g} C only")

    deck, trim, cycles = write_conversion(directory, header, netlist)
    if cycles != MODEL_CYCLES:
        raise AgreementError(f"the conversion deck runs {cycles} cycles; the model is built for {MODEL_CYCLES}")
    decisions = cycles - 1

    # MODEL
    started = time.monotonic()
    channel = accuracy.characterise(directory, header, netlist)
    model = accuracy.Model(channel.tables, directory, channel.plusargs, binary=MODEL_129)
    model_code = model.convert([AGREEMENT_C], trim)[0]
    model_seconds = time.monotonic() - started

    # TRANSISTORS
    started = time.monotonic()
    code = transistor_code(run_conversion(deck, directory), vdd, decisions)
    transistor_seconds = time.monotonic() - started

    figures = {
        **agreement(model_code, code, decisions),
        "trim": trim,
        **accuracy.channel_figures(channel),
        "model_s": model_seconds,
        "transistor_s": transistor_seconds,
    }
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise AgreementError(f"{name} is not a number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (AgreementError, accuracy.AccuracyError, block_runs.BlockRunError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
