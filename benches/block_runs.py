import math
import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INTEGRATOR = ROOT / "spice/tdt_integrator.spice"
INTEGRATOR_DECK = ROOT / "benches/block_runs_integrator.sp"
COMPARATOR_DECK = ROOT / "benches/block_runs_comparator.sp"

FIELDS = {"capacitance": 3, "integrator": 7, "comparator": 2}
CYCLES = {1: "alpha", 2: "none", 3: "cv", 4: "none"}   # packets that block_runs_integrator.sp forces
DECISION_MARGIN_V = 0.01
COMPARATOR_LIMIT_V = 0.05
COMPARATOR_RESOLUTION_V = 1e-4


class BlockRunError(Exception):
    pass


# SPICE RESULTS
def parse_spice(text, tags, fields=FIELDS):
    """The tagged lines that a block run echoes, each with fields[tag] numbers. Any ngspice error or failed
    measure voids the run. The accuracy bench reads its own deck's lines with it too."""
    results = {tag: [] for tag in tags}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Error") or stripped.endswith("failed!"):
            raise BlockRunError(f"ngspice: {stripped}")
        words = stripped.split()
        if not words or words[0] not in tags:
            continue
        if len(words) != fields[words[0]] + 1:
            raise BlockRunError(f"garbled line: {stripped}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockRunError(f"garbled line: {stripped}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"a value is not a number: {stripped}")
        results[words[0]].append(values)
    for tag, rows in results.items():
        if not rows:
            raise BlockRunError(f"ngspice printed no {tag} line")
    return results


# READOUT STAND-IN
def emitter_levels(celsius):
    """Emitter of the stand-in readout pair on the trend of QR1's Vbe, and an alpha*Cv swing that makes the
    alpha*Cv packet half the Cv packet."""
    emitter = 0.71 - 1.75e-3 * (celsius - 30)
    return emitter, emitter / 20


# COMPARATOR
def comparator_offset(rows, high, limit=COMPARATOR_LIMIT_V, resolution=COMPARATOR_RESOLUTION_V):
    """Input offset from the bisection of block_runs_comparator.sp, as inp - inn at which bs turns to 1.

    Every decision must be a clean level, both limits must decide their own way, and every difference that
    gave 1 must lie above every difference that gave 0."""
    if len(rows) < 3:
        raise BlockRunError(f"the comparator run printed {len(rows)} decisions")
    decisions = []
    for difference, level in rows:
        if 0.1 * high < level < 0.9 * high:
            raise BlockRunError(f"the comparator left bs at {level:.3f} V for {difference * 1e3:.4f} mV")
        decisions.append((difference, level > high / 2))
    (first, first_high), (second, second_high) = decisions[:2]
    if abs(first + limit) > 1e-9 or abs(second - limit) > 1e-9:
        raise BlockRunError(f"the comparator run began at {first * 1e3:g} and {second * 1e3:g} mV, "
                            f"not at -{limit * 1e3:g} and {limit * 1e3:g} mV")
    if first_high or not second_high:
        raise BlockRunError(f"the comparator decided {int(first_high)} at -{limit * 1e3:g} mV and "
                            f"{int(second_high)} at {limit * 1e3:g} mV; its offset is beyond the search")
    low = max(difference for difference, decided in decisions if not decided)
    top = min(difference for difference, decided in decisions if decided)
    if low >= top:
        raise BlockRunError(f"the comparator decided 0 at {low * 1e3:.4f} mV but 1 at {top * 1e3:.4f} mV")
    if top - low > resolution:
        raise BlockRunError(f"the comparator's bisection stopped {(top - low) * 1e3:.3f} mV wide")
    return (low + top) / 2


# INTEGRATOR
def check_swing(cycle, kind, cv_swing, alpha_swing, emitter, dvbe):
    if kind == "alpha":
        moved = 0.8 < -alpha_swing / dvbe < 1.2 and abs(cv_swing) < 0.01 * emitter
    elif kind == "cv":
        moved = 0.9 < cv_swing / emitter < 1.1 and abs(alpha_swing) < 0.1 * dvbe
    else:
        moved = abs(alpha_swing) < 0.1 * dvbe and abs(cv_swing) < 0.01 * emitter
    if not moved:
        raise BlockRunError(f"cycle {cycle} should take {kind}, but the plates moved {cv_swing * 1e3:.3f} mV (Cv) "
                            f"and {alpha_swing * 1e3:.3f} mV (alpha*Cv)")


def integrator_fit(rows, capacitances, emitter, dvbe, high):
    """Gain, residual offset and reset level of the integrator, in the terms of the model.

    With x = vint - vth at each decision and q the packet's charge over Cint, taken from the plates, the model
    steps x by gain * q + offset every cycle from the reset level. Cycles 2 and 3 follow a decision of 1 and
    cycle 4 one of 0, so the offset after each decision comes from a cycle without a packet, the gain from the
    Cv packet, and the model's offset is their mean."""
    cv, calpha, cint = capacitances
    if not (0.1e-12 < cv < 1e-12 and 1e-12 < calpha < 5e-12 and 0.5e-12 < cint < 2e-12):
        raise BlockRunError(f"capacitances Cv {cv:.4g}, alpha*Cv {calpha:.4g} and Cint {cint:.4g} F")
    by_cycle = {int(row[0]): row[1:] for row in rows}
    if len(by_cycle) != len(rows) or sorted(by_cycle) != sorted(CYCLES):
        raise BlockRunError(f"the integrator run printed cycles {[int(row[0]) for row in rows]}, "
                            f"not {sorted(CYCLES)}")

    state = {}
    charge = {}
    for cycle, kind in CYCLES.items():
        vint, vth, cv_start, cv_stop, alpha_start, alpha_stop = by_cycle[cycle]
        if abs(vth - high / 3) > 0.05:
            raise BlockRunError(f"vth is {vth:.4f} V at cycle {cycle}, not near vdd/3")
        check_swing(cycle, kind, cv_stop - cv_start, alpha_stop - alpha_start, emitter, dvbe)
        state[cycle] = vint - vth
        charge[cycle] = -(cv * (cv_stop - cv_start) + calpha * (alpha_stop - alpha_start)) / cint
    for cycle, above in ((1, True), (2, True), (3, False)):
        if (state[cycle] > DECISION_MARGIN_V) != above or abs(state[cycle]) < DECISION_MARGIN_V:
            raise BlockRunError(f"vint - vth is {state[cycle] * 1e3:.2f} mV at cycle {cycle}; the decisions "
                                "that the run relies on are not taken")

    step = {cycle: state[cycle] - state[cycle - 1] for cycle in (2, 3, 4)}
    gain = (step[3] - step[2]) / (charge[3] - charge[2])
    offset_high = step[2] - gain * charge[2]
    offset_low = step[4] - gain * charge[4]
    offset = (offset_high + offset_low) / 2
    return {
        "cint": cint,
        "gain": gain,
        "offset": offset,
        "offset_high": offset_high,
        "offset_low": offset_low,
        "reset": state[1] - gain * charge[1] - offset,
    }


# RUNS
def write_deck(path, title, header, netlist, body, parameters=""):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    path.write_text(f"tokdietherm {title}, {corner} sample {seed}\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    f"{parameters}"
                    f".include {body}\n"
                    ".end\n")
    return path


def run_spice(deck, directory):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise BlockRunError(f"ngspice exited with {result.returncode}; see {log}")
    return log.read_text(errors="replace")


def run(directory, header, netlist, celsius, high):
    """Both block runs at the corner of header and netlist. Returns the model's parameters."""
    started = time.monotonic()
    directory = Path(directory).resolve()
    emitter, dvbe = emitter_levels(celsius)

    deck = write_deck(directory / "block_integrator.sp", "integrator block run", header, netlist,
                      INTEGRATOR_DECK, f".include {INTEGRATOR}\n.param emitter_v={emitter:.6f} dvbe_v={dvbe:.6f}\n")
    results = parse_spice(run_spice(deck, directory), ("capacitance", "integrator"))
    if len(results["capacitance"]) != 1:
        raise BlockRunError("the integrator run printed its capacitances more than once")
    blocks = integrator_fit(results["integrator"], results["capacitance"][0], emitter, dvbe, high)

    deck = write_deck(directory / "block_comparator.sp", "comparator block run", header, netlist, COMPARATOR_DECK)
    results = parse_spice(run_spice(deck, directory), ("comparator",))
    blocks["comparator_offset"] = comparator_offset(results["comparator"], high)
    blocks["seconds"] = time.monotonic() - started
    return blocks


def plusargs(blocks, cv):
    """The model's plusargs, with Cv of the front end's own run over Cint of the integrator's."""
    return [f"+cv_over_cint={cv / blocks['cint']:.9f}",
            f"+integrator_gain={blocks['gain']:.9f}",
            f"+integrator_offset_v={blocks['offset']:.9f}",
            f"+integrator_reset_v={blocks['reset']:.9f}",
            f"+comparator_offset_v={blocks['comparator_offset']:.9f}"]


def read_plusargs(path):
    """The plusargs file that the accuracy bench leaves beside its tables, as a dictionary."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise BlockRunError(f"{path}: {error}") from None
    parameters = {}
    for line in lines:
        name, equals, value = line.partition("=")
        try:
            if not name.startswith("+") or not equals or name[1:] in parameters:
                raise ValueError
            parameters[name[1:]] = float(value)
        except ValueError:
            raise BlockRunError(f"{path}: garbled plusarg {line!r}") from None
        if not math.isfinite(parameters[name[1:]]):
            raise BlockRunError(f"{path}: {line!r} is not a number")
    return parameters


def residue(parameters):
    """The integrator's residue per cycle in the units of the packets, volts on Cv."""
    try:
        return parameters["integrator_offset_v"] / (parameters["integrator_gain"] * parameters["cv_over_cint"])
    except KeyError as error:
        raise BlockRunError(f"the plusargs hold no {error.args[0]}") from None
    except ZeroDivisionError:
        raise BlockRunError("the plusargs give a zero integrator gain or cap ratio") from None


def figures(blocks):
    return {
        "integrator_gain": blocks["gain"],
        "integrator_offset_mv": blocks["offset"] * 1e3,
        "integrator_offset_after_one_mv": blocks["offset_high"] * 1e3,
        "integrator_offset_after_zero_mv": blocks["offset_low"] * 1e3,
        "integrator_reset_mv": blocks["reset"] * 1e3,
        "comparator_offset_mv": blocks["comparator_offset"] * 1e3,
        "block_s": blocks["seconds"],
    }
