import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402

CASES = ROOT / "tests/cases"
HIGH = 1.8


# SPICE RESULTS
def test_parse_the_typical_comparator_run():
    # the comparator's bisection at tt
    results = block_runs.parse_spice((CASES / "block_comparator_spice.log").read_text(), ("comparator",))
    assert len(results["comparator"]) == 14
    assert block_runs.comparator_offset(results["comparator"], HIGH) == pytest.approx(-36.6e-6, abs=0.1e-6)


@pytest.mark.parametrize("line", ["Error: measure  decided  when(WHEN) : out of interval",
                                  " meas tran decided find v(bs) at=5e-08 failed!",
                                  "comparator 0.0125",
                                  "comparator 0.0125 nan",
                                  "comparator 0.0125 1.8 extra"])
def test_an_error_or_garbled_line_voids_the_run(line):
    text = (CASES / "block_comparator_spice.log").read_text() + line + "\n"
    with pytest.raises(block_runs.BlockRunError):
        block_runs.parse_spice(text, ("comparator",))


def test_a_missing_section_fails():
    text = "\n".join(line for line in (CASES / "block_comparator_spice.log").read_text().splitlines()
                     if not line.startswith("comparator"))
    with pytest.raises(block_runs.BlockRunError, match="comparator"):
        block_runs.parse_spice(text, ("comparator",))


# COMPARATOR
def bisection(offset, steps=12, limit=0.05, undecided=None):
    """The decisions of block_runs_comparator.sp for a comparator whose bs turns to 1 above `offset`."""
    def level(difference):
        if undecided is not None and abs(difference - undecided) < 1e-12:
            return HIGH / 2
        return HIGH if difference > offset else 6e-9

    rows = [[-limit, level(-limit)], [limit, level(limit)]]
    low, top = -limit, limit
    for _ in range(steps):
        difference = (low + top) / 2
        rows.append([difference, level(difference)])
        if difference > offset:
            top = difference
        else:
            low = difference
    return rows


@pytest.mark.parametrize("offset", [3.2e-3, -3.2e-3, -0.4e-3])
def test_comparator_offset_known_answer(offset):
    # twelve halvings of 100 mV leave 24 uV
    assert block_runs.comparator_offset(bisection(offset), HIGH) == pytest.approx(offset, abs=13e-6)


def test_comparator_offset_does_not_depend_on_the_order_of_the_steps():
    rows = bisection(1.7e-3)
    steps = rows[2:]
    random.Random(3).shuffle(steps)
    assert block_runs.comparator_offset(rows[:2] + steps, HIGH) == block_runs.comparator_offset(rows, HIGH)
    assert block_runs.comparator_offset(rows[:2] + steps[::-1], HIGH) == block_runs.comparator_offset(rows, HIGH)


def test_an_undecided_comparator_fails():
    with pytest.raises(block_runs.BlockRunError, match="left bs"):
        block_runs.comparator_offset(bisection(1e-3, undecided=0.0), HIGH)


def test_an_offset_beyond_the_search_fails():
    with pytest.raises(block_runs.BlockRunError, match="beyond"):
        block_runs.comparator_offset(bisection(0.07), HIGH)
    with pytest.raises(block_runs.BlockRunError, match="beyond"):
        block_runs.comparator_offset(bisection(-0.07), HIGH)


def test_decisions_that_contradict_each_other_fail():
    rows = bisection(1e-3)
    rows.append([2e-3, 6e-9])
    with pytest.raises(block_runs.BlockRunError, match="decided 0"):
        block_runs.comparator_offset(rows, HIGH)


def test_a_short_search_fails():
    with pytest.raises(block_runs.BlockRunError, match="wide"):
        block_runs.comparator_offset(bisection(1e-3, steps=6), HIGH)
    with pytest.raises(block_runs.BlockRunError, match="limit|began"):
        block_runs.comparator_offset(bisection(1e-3)[1:], HIGH)


# MODEL PARAMETERS
def test_plusargs_round_trip(tmp_path):
    assert block_runs.plusargs(0.5, -36.6e-6) == ["+cv_over_cint=0.500000000", "+comparator_offset_v=-0.000036600"]
    path = tmp_path / "model_plusargs.txt"
    path.write_text("\n".join(block_runs.plusargs(0.49, 1.2e-3)) + "\n")
    parameters = block_runs.read_plusargs(path)
    assert parameters["comparator_offset_v"] == pytest.approx(1.2e-3)
    assert block_runs.cv_over_cint(parameters) == pytest.approx(0.49)


@pytest.mark.parametrize("text", ["+comparator_offset_v=0\n",
                                  "+cv_over_cint=0.5x\n",
                                  "cv_over_cint=0.5\n",
                                  "+cv_over_cint=0\n",
                                  "+cv_over_cint=-0.5\n",
                                  "+cv_over_cint=nan\n",
                                  "+cv_over_cint=0.5\n+cv_over_cint=0.6\n"])
def test_garbled_or_short_plusargs_fail(tmp_path, text):
    path = tmp_path / "model_plusargs.txt"
    path.write_text(text)
    with pytest.raises(block_runs.BlockRunError):
        block_runs.cv_over_cint(block_runs.read_plusargs(path))


def test_missing_plusargs_fail(tmp_path):
    with pytest.raises(block_runs.BlockRunError):
        block_runs.read_plusargs(tmp_path / "model_plusargs.txt")
