import math
import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMPARATOR_DECK = ROOT / "benches/block_runs_comparator.sp"

FIELDS = {"comparator": 2}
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


# RUNS
def write_deck(path, title, header, netlist, body):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    path.write_text(f"tokdietherm {title}, {corner} sample {seed}\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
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


def run(directory, header, netlist, high):
    """The comparator's block run at the corner of header and netlist."""
    started = time.monotonic()
    directory = Path(directory).resolve()
    deck = write_deck(directory / "block_comparator.sp", "comparator block run", header, netlist, COMPARATOR_DECK)
    results = parse_spice(run_spice(deck, directory), ("comparator",))
    return {"offset": comparator_offset(results["comparator"], high), "seconds": time.monotonic() - started}


def plusargs(cv_over_cint, comparator_offset_v):
    """The model's plusargs: Cv of both halves over the mean Cint of one side, and the comparator's offset."""
    return [f"+cv_over_cint={cv_over_cint:.9f}", f"+comparator_offset_v={comparator_offset_v:.9f}"]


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


def cv_over_cint(parameters):
    try:
        ratio = parameters["cv_over_cint"]
    except KeyError:
        raise BlockRunError("the plusargs hold no cv_over_cint") from None
    if not ratio > 0:
        raise BlockRunError(f"the plusargs give Cv/Cint {ratio:g}")
    return ratio
