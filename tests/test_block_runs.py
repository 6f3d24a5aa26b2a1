import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402

CASES = ROOT / "tests/cases"
HIGH = 1.8
EMITTER = 0.7
DVBE = 0.035
CAPACITANCES = (0.25e-12, 2.5e-12, 1.0e-12)


# SPICE RESULTS
def test_parse_and_fit_the_typical_run():
    # the integrator and comparator runs at tt (emitter 0.71525 V, swing 35.763 mV) of the block decks
    results = block_runs.parse_spice((CASES / "block_integrator_spice.log").read_text(), ("capacitance", "integrator"))
    assert results["capacitance"] == [[2.49985e-13, 2.49925e-12, 9.99045e-13]]
    assert [row[0] for row in results["integrator"]] == [1, 2, 3, 4]
    blocks = block_runs.integrator_fit(results["integrator"], results["capacitance"][0], 0.71525, 0.035763, HIGH)
    assert blocks["gain"] == pytest.approx(0.99889, abs=2e-5)
    assert blocks["offset"] == pytest.approx(-0.7604e-3, abs=1e-6)
    assert blocks["reset"] == pytest.approx(1.486e-3, abs=1e-6)

    results = block_runs.parse_spice((CASES / "block_comparator_spice.log").read_text(), ("comparator",))
    assert len(results["comparator"]) == 14
    assert block_runs.comparator_offset(results["comparator"], HIGH) == pytest.approx(-36.6e-6, abs=0.1e-6)


@pytest.mark.parametrize("line", ["Error: measure  strobe_time  when(WHEN) : out of interval",
                                  " meas tran phase2_end when v(phi2e)=1.62 fall=1 td=3.47e-06 failed!",
                                  "integrator 2 0.666857 0.577674 -8.50947E-09 5.21692E-07 0.71525",
                                  "integrator 2 0.666857 nan -8.50947E-09 5.21692E-07 0.71525 0.715291",
                                  "capacitance 2.5e-13 2.5e-12 1e-12 extra"])
def test_an_error_or_garbled_line_voids_the_run(line):
    text = (CASES / "block_integrator_spice.log").read_text() + line + "\n"
    with pytest.raises(block_runs.BlockRunError):
        block_runs.parse_spice(text, ("capacitance", "integrator"))


def test_a_missing_section_fails():
    text = "\n".join(line for line in (CASES / "block_integrator_spice.log").read_text().splitlines()
                     if not line.startswith("capacitance"))
    with pytest.raises(block_runs.BlockRunError, match="capacitance"):
        block_runs.parse_spice(text, ("capacitance", "integrator"))


# INTEGRATOR
def integrator_rows(gain=0.998, offset_high=-0.7e-3, offset_low=-0.9e-3, reset=1.5e-3, vth=0.6, drift=50e-6):
    """A channel that follows the model's equations exactly, with the plates of the block deck's packets."""
    cv, calpha, cint = CAPACITANCES
    plates = {1: (0.0, 1e-6, EMITTER, EMITTER - DVBE),
              2: (0.0, 1e-6, EMITTER, EMITTER + drift),
              3: (0.0, EMITTER, EMITTER, EMITTER + drift),
              4: (0.0, 1e-6, EMITTER, EMITTER + drift)}
    state = reset
    offset = (offset_high + offset_low) / 2
    rows = []
    for cycle in (1, 2, 3, 4):
        cv_start, cv_stop, alpha_start, alpha_stop = plates[cycle]
        charge = -(cv * (cv_stop - cv_start) + calpha * (alpha_stop - alpha_start)) / cint
        residue = {1: offset, 2: offset_high, 3: offset_high, 4: offset_low}[cycle]
        state += gain * charge + residue
        rows.append([cycle, state + vth, vth, *plates[cycle]])
    return rows


def test_integrator_fit_known_answer():
    # alpha*Cv packet 2.5 pF * 35 mV / 1 pF = +87.5 mV, Cv packet 0.25 pF * 0.7 V / 1 pF = -175 mV
    blocks = block_runs.integrator_fit(integrator_rows(), CAPACITANCES, EMITTER, DVBE, HIGH)
    assert blocks["gain"] == pytest.approx(0.998, rel=1e-9)
    assert blocks["offset_high"] == pytest.approx(-0.7e-3, rel=1e-6)
    assert blocks["offset_low"] == pytest.approx(-0.9e-3, rel=1e-6)
    assert blocks["offset"] == pytest.approx(-0.8e-3, rel=1e-6)
    assert blocks["reset"] == pytest.approx(1.5e-3, rel=1e-6)
    assert blocks["cint"] == 1.0e-12


def test_integrator_fit_keeps_the_signs():
    blocks = block_runs.integrator_fit(integrator_rows(gain=0.5, offset_high=0.4e-3, offset_low=1.2e-3, reset=-2e-3),
                                       CAPACITANCES, EMITTER, DVBE, HIGH)
    assert blocks["gain"] == pytest.approx(0.5, rel=1e-9)
    assert blocks["offset"] == pytest.approx(0.8e-3, rel=1e-6)
    assert blocks["reset"] == pytest.approx(-2e-3, rel=1e-6)


def test_the_held_plate_counts_in_the_offset():
    # 50 uV on 2.5 pF over 1 pF is a -125 uV packet, which must not be taken for an offset
    still = block_runs.integrator_fit(integrator_rows(drift=0.0), CAPACITANCES, EMITTER, DVBE, HIGH)
    drifting = block_runs.integrator_fit(integrator_rows(drift=50e-6), CAPACITANCES, EMITTER, DVBE, HIGH)
    assert still["offset"] == pytest.approx(drifting["offset"], abs=1e-9)


@pytest.mark.parametrize("cycle, column, value", [(1, 6, EMITTER), (3, 4, 1e-6), (2, 6, EMITTER - DVBE)])
def test_a_cycle_with_the_wrong_packet_fails(cycle, column, value):
    rows = integrator_rows()
    rows[cycle - 1][column] = value
    with pytest.raises(block_runs.BlockRunError, match=f"cycle {cycle}"):
        block_runs.integrator_fit(rows, CAPACITANCES, EMITTER, DVBE, HIGH)


def test_a_missing_or_repeated_cycle_fails():
    rows = integrator_rows()
    with pytest.raises(block_runs.BlockRunError, match="cycles"):
        block_runs.integrator_fit(rows[:3], CAPACITANCES, EMITTER, DVBE, HIGH)
    with pytest.raises(block_runs.BlockRunError, match="cycles"):
        block_runs.integrator_fit(rows + [rows[3]], CAPACITANCES, EMITTER, DVBE, HIGH)


def test_a_decision_that_the_fit_relies_on_must_be_taken():
    # a reset level 0.2 V low leaves vint below vth at cycles 1 and 2
    with pytest.raises(block_runs.BlockRunError, match="decisions"):
        block_runs.integrator_fit(integrator_rows(reset=-0.2), CAPACITANCES, EMITTER, DVBE, HIGH)


def test_implausible_capacitances_or_vth_fail():
    with pytest.raises(block_runs.BlockRunError, match="capacitances"):
        block_runs.integrator_fit(integrator_rows(), (0.25e-12, 2.5e-12, 0.0), EMITTER, DVBE, HIGH)
    with pytest.raises(block_runs.BlockRunError, match="vth"):
        block_runs.integrator_fit(integrator_rows(vth=0.3), CAPACITANCES, EMITTER, DVBE, HIGH)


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
def test_plusargs():
    blocks = {"cint": 1.0e-12, "gain": 0.998, "offset": -0.8e-3, "reset": 1.5e-3, "comparator_offset": -36.6e-6}
    assert block_runs.plusargs(blocks, 0.25e-12) == ["+cv_over_cint=0.250000000", "+integrator_gain=0.998000000",
                                                      "+integrator_offset_v=-0.000800000",
                                                      "+integrator_reset_v=0.001500000",
                                                      "+comparator_offset_v=-0.000036600"]


def test_emitter_levels_follow_the_trend_of_vbe():
    assert block_runs.emitter_levels(30) == pytest.approx((0.71, 0.0355))
    assert block_runs.emitter_levels(-40)[0] == pytest.approx(0.8325)


def test_plusargs_round_trip_and_residue(tmp_path):
    # -0.8 mV over 0.998 * 0.25 is -3.206 mV on Cv, as a packet would be
    blocks = {"cint": 1.0e-12, "gain": 0.998, "offset": -0.8e-3, "reset": 1.5e-3, "comparator_offset": -36.6e-6}
    path = tmp_path / "model_plusargs.txt"
    path.write_text("\n".join(block_runs.plusargs(blocks, 0.25e-12)) + "\n")
    parameters = block_runs.read_plusargs(path)
    assert parameters["integrator_reset_v"] == pytest.approx(1.5e-3)
    assert block_runs.residue(parameters) == pytest.approx(-0.8e-3 / (0.998 * 0.25), rel=1e-9)
    parameters["integrator_offset_v"] = 0.8e-3
    assert block_runs.residue(parameters) == pytest.approx(3.2064e-3, rel=1e-4)


@pytest.mark.parametrize("text", ["+integrator_gain=0.998\n+cv_over_cint=0.25\n",
                                  "+integrator_gain=0.998\n+cv_over_cint=0.25\n+integrator_offset_v=-8e-4x\n",
                                  "+integrator_gain=0.998\n+cv_over_cint=0.25\nintegrator_offset_v=-8e-4\n",
                                  "+integrator_gain=0\n+cv_over_cint=0.25\n+integrator_offset_v=-8e-4\n",
                                  "+integrator_gain=0.998\n+integrator_gain=1\n+cv_over_cint=0.25\n"
                                  "+integrator_offset_v=-8e-4\n"])
def test_garbled_or_short_plusargs_fail(tmp_path, text):
    path = tmp_path / "model_plusargs.txt"
    path.write_text(text)
    with pytest.raises(block_runs.BlockRunError):
        block_runs.residue(block_runs.read_plusargs(path))


def test_missing_plusargs_fail(tmp_path):
    with pytest.raises(block_runs.BlockRunError):
        block_runs.read_plusargs(tmp_path / "model_plusargs.txt")
