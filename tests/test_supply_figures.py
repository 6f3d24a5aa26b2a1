import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply_figures  # noqa: E402
from conversion_figures import FigureError  # noqa: E402


def stepping(up, down, cycles=10, vdd=1.8, current=4e-6, vcm=0.6, release=1.2e-6):
    """Outputs whose difference rises by up and falls by down in turn, once a cycle, each side taking half."""
    time = np.arange(0, cycles * 1e-6, 2e-9)
    phase = np.mod(time, 1e-6)
    phi2 = np.where(phase < 500e-9, vdd, 0.0)
    rst_int = np.where(time < release, vdd, 0.0)
    cycle = np.floor(time / 1e-6).astype(int)
    level = np.array([sum(up if k % 2 else -down for k in range(n)) for n in range(cycles + 1)])
    difference = level[cycle + 1]
    return {"time": time, "phi2": phi2, "rst_int": rst_int, "vintp": vcm + difference / 2,
            "vintn": vcm - difference / 2, "iro1": np.full_like(time, current)}


def write(path, waves):
    with open(path, "w") as handle:
        handle.write("time v(phi2) v(rst_int) v(vintp) v(vintn) i(viro1)\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in ["time", *supply_figures.COLUMNS]]))
    return str(path)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.strip().splitlines()}


def test_known_density():
    assert supply_figures.packet_density(stepping(0.15, 0.20), 1.8) == pytest.approx(0.15 / 0.35, rel=1e-3)


def test_density_follows_the_order_of_the_packets():
    first = supply_figures.packet_density(stepping(0.10, 0.30), 1.8)
    second = supply_figures.packet_density(stepping(0.30, 0.10), 1.8)
    assert first == pytest.approx(0.25, rel=1e-3)
    assert second == pytest.approx(0.75, rel=1e-3)


def test_density_is_differential():
    # Swapped outputs turn every rising step into a falling one.
    waves = stepping(0.10, 0.30)
    waves["vintp"], waves["vintn"] = waves["vintn"], waves["vintp"]
    assert supply_figures.packet_density(waves, 1.8) == pytest.approx(0.75, rel=1e-3)


def test_common_mode_does_not_move_the_density():
    waves = stepping(0.15, 0.20)
    drift = 0.05 * waves["time"] / waves["time"][-1]
    waves["vintp"] = waves["vintp"] + drift
    waves["vintn"] = waves["vintn"] + drift
    assert supply_figures.packet_density(waves, 1.8) == pytest.approx(0.15 / 0.35, rel=1e-3)


def test_steps_before_the_release_are_left_out():
    # A power-up phase and a wild held value before rst_int falls must not reach the density.
    waves = stepping(0.15, 0.20, release=3.2e-6)
    early = waves["time"] < 3.0e-6
    waves["vintp"] = np.where(early, 0.9, waves["vintp"])
    assert supply_figures.packet_density(waves, 1.8) == pytest.approx(0.15 / 0.35, rel=1e-3)


def test_the_same_cycles_with_and_without_a_power_up_phase():
    plain = stepping(0.15, 0.20)
    extra = stepping(0.15, 0.20)
    extra["vintp"] = extra["vintp"] + np.where(extra["time"] < 1.0e-6, 0.3, 0.0)
    extra["phi2"] = np.where(extra["time"] < 1.0e-6, 1.8, extra["phi2"])
    assert supply_figures.phase_ends(extra, 1.8) == pytest.approx(supply_figures.phase_ends(plain, 1.8))


def test_no_release_fails():
    waves = stepping(0.15, 0.20)
    waves["rst_int"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(FigureError):
        supply_figures.packet_density(waves, 1.8)


def test_readout_current_over_whole_cycles():
    waves = stepping(0.15, 0.20, current=4e-6)
    # A pulse inside every phi2 adds its mean over the cycle, 1 uA for a fifth of each cycle.
    waves["iro1"] = waves["iro1"] + np.where(np.mod(waves["time"], 1e-6) < 200e-9, 5e-6, 0.0)
    assert supply_figures.readout_current(waves, 1.8) == pytest.approx(5e-6, rel=2e-3)


def test_reversed_readout_current_fails():
    with pytest.raises(FigureError):
        supply_figures.readout_current(stepping(0.15, 0.20, current=-4e-6), 1.8)


def test_output_floor_takes_either_side():
    waves = stepping(0.15, 0.20, vcm=0.6)
    index = np.searchsorted(waves["time"], 5.3e-6)
    dip_p = {name: values.copy() for name, values in waves.items()}
    dip_n = {name: values.copy() for name, values in waves.items()}
    dip_p["vintp"][index] = 0.25
    dip_n["vintn"][index] = 0.27
    assert supply_figures.output_floor(dip_p, 1.8) == pytest.approx(0.25)
    assert supply_figures.output_floor(dip_n, 1.8) == pytest.approx(0.27)


def test_output_floor_skips_the_wake_up():
    waves = stepping(0.15, 0.20, vcm=0.6)
    waves["vintn"][:10] = 0.0
    assert supply_figures.output_floor(waves, 1.8) > 0.3


def test_shift_and_current_change_in_both_orders(tmp_path, capsys):
    low_waves = stepping(0.150, 0.20, current=4.00e-6)
    high_waves = stepping(0.152, 0.20, current=4.02e-6)
    low_file = write(tmp_path / "low.txt", low_waves)
    high_file = write(tmp_path / "high.txt", high_waves)
    low = supply_figures.packet_density(low_waves, 1.62)
    high = supply_figures.packet_density(high_waves, 1.98)
    expected = supply_figures.READING_SLOPE_C * abs(high - low)
    supply_figures.main([low_file, high_file])
    forward = figures(capsys.readouterr().out)
    supply_figures.main([high_file, low_file])
    backward = figures(capsys.readouterr().out)
    for result in (forward, backward):
        assert result["shift_c"] == pytest.approx(expected, rel=1e-3)
        assert result["shift_c"] > 1.0
    assert forward["iro1_low_ua"] == pytest.approx(4.00, rel=1e-4)
    assert forward["iro1_high_ua"] == pytest.approx(4.02, rel=1e-4)
    assert forward["iro1_change_pct"] == pytest.approx(0.5, rel=1e-3)
    assert backward["iro1_change_pct"] == pytest.approx(100 * (4.00 / 4.02 - 1), rel=1e-3)


def test_no_alternation_fails():
    waves = stepping(0.15, 0.20)
    waves["vintp"] = np.full_like(waves["time"], 0.6)
    waves["vintn"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(FigureError):
        supply_figures.packet_density(waves, 1.8)


def test_single_ended_file_fails(tmp_path):
    waves = stepping(0.15, 0.20)
    path = tmp_path / "old.txt"
    with open(path, "w") as handle:
        handle.write("time v(phi2) v(vint)\n")
        np.savetxt(handle, np.column_stack([waves["time"], waves["phi2"], waves["vintp"]]))
    with pytest.raises(FigureError):
        supply_figures.main([str(path), str(path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        supply_figures.main([str(tmp_path / "absent.txt"), str(tmp_path / "absent.txt")])
