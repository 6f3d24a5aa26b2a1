import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversion_figures as figures  # noqa: E402

with open(ROOT / "trim/reading.toml", "rb") as handle:
    READING = tomllib.load(handle)

VDD = 1.8
PERIOD = 1e-6


def differences(decisions):
    """vintp - vintn at each decision's strobe: unequal, both signs, a few inside the decision margin."""
    values = 0.2 * np.sin(1.3 * np.arange(decisions) + 0.4)
    values[[7, 40]] = [0.003, -0.002]
    return values


def synthetic(code, decisions=128, vbe=0.65, dvbe=0.054, idd=50e-6, select_in_phi2=0, swap=False,
              flipped=(), inverted_bs=False, dips=(), common=0.6):
    """Waveforms of an ideal channel: the run starts at 3 us and done rises after the reset cycle and the decisions.

    Cycle k (k = 1 ... decisions) integrates in the phi2 of clock period k + 3 and strobes 3 ns after the clock
    falls. flipped lists decisions whose bs is wrong; dips are (output, time, voltage) notches on vintp or vintn."""
    step = 5e-9
    time = np.arange(0, (decisions + 8) * PERIOD, step)
    start = 3 * PERIOD + 2e-9
    stop = start + (decisions + 1) * PERIOD
    phase = np.mod(time, PERIOD)
    waves = {"time": time}
    waves["run"] = np.where((time > start) & (time < stop), VDD, 0.0)
    waves["done"] = np.where(time > stop, VDD, 0.0)
    waves["phi2"] = np.where((phase > 10e-9) & (phase < 510e-9) & (time > start), VDD, 0.0)
    waves["phi1"] = np.where((phase > 530e-9) & (phase < 990e-9) & (time > start), VDD, 0.0)
    waves["sel"] = np.where((phase > 600e-9) & (np.mod(time, 2 * PERIOD) < PERIOD), VDD, 0.0)
    for index in range(select_in_phi2):
        centre = start + (10 + index) * PERIOD + 200e-9
        waves["sel"] = np.where(np.abs(time - centre) < 20e-9, VDD - waves["sel"], waves["sel"])
    e1, e8 = vbe, vbe - dvbe
    if swap:
        e1, e8 = e8, e1
    waves["e1"] = np.full_like(time, e1)
    waves["e8"] = np.full_like(time, e8)
    for bit in range(10):
        level = VDD if (code >> bit) & 1 else 0.0
        waves[f"c{bit}"] = np.where(time > stop - 20e-9, level, 0.0)
    waves["idd"] = np.where(waves["run"] > 0, -idd, -1e-6)

    # integrator outputs, strobe and decisions; strobes also fall in the reset cycle and outside the run
    difference = np.zeros_like(time)
    bs = np.zeros_like(time)
    strobe = np.zeros_like(time)
    values = differences(decisions)
    for period in range(2, decisions + 6):
        fire = period * PERIOD + 503e-9
        strobe = np.where((time >= fire) & (time < fire + 5e-9), VDD, strobe)
    for cycle in range(1, decisions + 1):
        period = cycle + 3
        settle = period * PERIOD + 200e-9
        difference = np.where(time >= settle, values[cycle - 1], difference)
        decision = (values[cycle - 1] > 0) != inverted_bs
        if cycle in flipped:
            decision = not decision
        bs = np.where(time >= period * PERIOD + 515e-9, VDD if decision else 0.0, bs)
    waves["vintp"] = common + difference / 2
    waves["vintn"] = common - difference / 2
    for output, centre, level in dips:
        waves[output] = np.where(np.abs(time - centre) < 10e-9, level, waves[output])
    waves["bs"] = bs
    waves["strobe"] = strobe
    waves["rst_int"] = np.where((time > start) & (time < start + PERIOD), VDD, 0.0)
    return waves


def test_known_density_and_expectation():
    result = figures.conversion_figures(synthetic(code=59), VDD, 10.0, 128)
    assert result["code"] == 59
    assert result["density"] == pytest.approx(59 / 128)
    expected = 10 * 0.054 / (0.65 + 10 * 0.054)
    assert result["density_expected"] == pytest.approx(expected, rel=1e-6)
    assert result["density_error"] == pytest.approx(abs(59 / 128 - expected), abs=1e-6)
    assert result["vbe_v"] == pytest.approx(0.65)
    assert result["dvbe_mv"] == pytest.approx(54.0)
    assert result["reading_c"] == pytest.approx(READING["slope_c"] * 59 / 128 + READING["offset_c"], abs=1e-6)


def test_kick_after_phi1_falls_is_not_sampled():
    waves = synthetic(code=59)
    phase = np.mod(waves["time"], PERIOD)
    waves["e1"] = np.where((phase > 990e-9) & (phase < 1000e-9), 0.3, waves["e1"])
    result = figures.conversion_figures(waves, VDD, 10.0, 128)
    assert result["vbe_v"] == pytest.approx(0.65)


def test_supply_current_is_a_time_average():
    result = figures.conversion_figures(synthetic(code=59, idd=50e-6), VDD, 10.0, 128)
    assert result["idd_active_ua"] == pytest.approx(50.0, rel=0.01)
    result = figures.conversion_figures(synthetic(code=59, idd=25e-6), VDD, 10.0, 128)
    assert result["idd_active_ua"] == pytest.approx(25.0, rel=0.01)


def test_select_changes_inside_phi2_are_counted():
    assert figures.conversion_figures(synthetic(code=59), VDD, 10.0, 128)["select_changes_in_phi2"] == 0
    assert figures.conversion_figures(synthetic(code=59, select_in_phi2=1), VDD, 10.0, 128)["select_changes_in_phi2"] == 2
    assert figures.conversion_figures(synthetic(code=59, select_in_phi2=3), VDD, 10.0, 128)["select_changes_in_phi2"] == 6


def test_a_select_line_that_never_moves_fails():
    waves = synthetic(code=59)
    waves["sel"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.conversion_figures(waves, VDD, 10.0, 128)


def test_error_grows_with_a_wrong_code():
    close = figures.conversion_figures(synthetic(code=58), VDD, 10.0, 128)["density_error"]
    far = figures.conversion_figures(synthetic(code=116), VDD, 10.0, 128)["density_error"]
    assert close < 0.016 < far


def test_swapped_readout_pair_fails():
    with pytest.raises(figures.FigureError):
        figures.conversion_figures(synthetic(code=59, swap=True), VDD, 10.0, 128)


def test_missing_done_fails():
    waves = synthetic(code=59)
    waves["done"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.conversion_figures(waves, VDD, 10.0, 128)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_waveforms(str(tmp_path / "absent.txt"), figures.COLUMNS)


def test_garbled_file_fails():
    with pytest.raises(figures.FigureError):
        figures.read_waveforms(str(ROOT / "tests/cases/conversion_garbled.txt"), figures.COLUMNS)


def test_round_trip_through_a_file(tmp_path):
    waves = synthetic(code=59)
    path = tmp_path / "conversion.txt"
    names = ["time", *figures.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]))
    result = figures.conversion_figures(figures.read_waveforms(str(path), figures.COLUMNS), VDD, 10.0, 128)
    assert result["code"] == 59


def test_lowest_output_inside_the_run():
    result = figures.conversion_figures(synthetic(code=59), VDD, 10.0, 128)
    assert result["lowest_output_v"] == pytest.approx(0.6 - 0.1, abs=2e-3)
    result = figures.conversion_figures(synthetic(code=59, common=0.45), VDD, 10.0, 128)
    assert result["lowest_output_v"] == pytest.approx(0.45 - 0.1, abs=2e-3)


def test_lowest_output_takes_either_side():
    dips = [("vintp", 50.3e-6, 0.31), ("vintn", 80.3e-6, 0.27)]
    assert figures.conversion_figures(synthetic(code=59, dips=dips), VDD, 10.0, 128)["lowest_output_v"] == pytest.approx(0.27)
    dips = [("vintp", 50.3e-6, 0.27), ("vintn", 80.3e-6, 0.31)]
    assert figures.conversion_figures(synthetic(code=59, dips=dips), VDD, 10.0, 128)["lowest_output_v"] == pytest.approx(0.27)


def test_lowest_output_ignores_the_time_outside_the_run():
    dips = [("vintp", 1.5e-6, 0.05), ("vintn", 134e-6, 0.05)]
    assert figures.conversion_figures(synthetic(code=59, dips=dips), VDD, 10.0, 128)["lowest_output_v"] > 0.45


def test_right_decisions_pass():
    result = figures.conversion_figures(synthetic(code=59), VDD, 10.0, 128)
    assert result["wrong_decisions"] == 0
    assert result["judged_decisions"] == 126


def test_wrong_decisions_are_counted():
    result = figures.conversion_figures(synthetic(code=59, flipped=(3, 90)), VDD, 10.0, 128)
    assert result["wrong_decisions"] == 2


def test_a_flip_inside_the_margin_is_not_judged():
    result = figures.conversion_figures(synthetic(code=59, flipped=(8, 41)), VDD, 10.0, 128)
    assert result["wrong_decisions"] == 0


def test_swapped_decision_sign_is_caught():
    result = figures.conversion_figures(synthetic(code=59, inverted_bs=True), VDD, 10.0, 128)
    assert result["wrong_decisions"] == 126


def test_swapped_outputs_are_caught():
    waves = synthetic(code=59)
    waves["vintp"], waves["vintn"] = waves["vintn"], waves["vintp"]
    assert figures.conversion_figures(waves, VDD, 10.0, 128)["wrong_decisions"] == 126


def test_a_missing_strobe_fails():
    waves = synthetic(code=59)
    waves["strobe"] = np.where(np.abs(waves["time"] - 60.505e-6) < 5e-9, 0.0, waves["strobe"])
    with pytest.raises(figures.FigureError):
        figures.conversion_figures(waves, VDD, 10.0, 128)


def test_a_strobe_left_in_reset_fails():
    waves = synthetic(code=59)
    waves["rst_int"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.conversion_figures(waves, VDD, 10.0, 128)


def test_a_missing_column_fails(tmp_path):
    waves = synthetic(code=59)
    names = ["time", *figures.COLUMNS[:-1]]
    path = tmp_path / "conversion.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]))
    with pytest.raises(figures.FigureError):
        figures.read_waveforms(str(path), figures.COLUMNS)


def test_garbled_output_column_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    names = ["time", *figures.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        handle.write(" ".join(["0"] * (len(names) - 2) + ["nan", "0"]) + "\n")
        handle.write(" ".join(["1e-6"] + ["0"] * (len(names) - 1)) + "\n")
    with pytest.raises(figures.FigureError):
        figures.read_waveforms(str(path), figures.COLUMNS)
