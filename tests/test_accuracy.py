import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import accuracy  # noqa: E402

CASES = ROOT / "tests/cases"
OMEGA = 2 * math.pi * accuracy.AC_FREQUENCY


def vt_ln8(celsius):
    return 8.617333262e-5 * (celsius + 273.15) * math.log(8)


def running_readout(step=5):
    rows = []
    for celsius in range(-40, 106, step):
        rows.append([float(celsius), 0.71 - 1.75e-3 * (celsius - 30), 1.02 * vt_ln8(celsius), 0.0])
    return rows


# SPICE RESULTS
def test_parse_known_log():
    results = accuracy.parse_spice((CASES / "accuracy_spice.log").read_text())
    assert results["readout"][0] == [-40.0, 0.827773, 0.0422822, 0.0]
    assert len(results["readout"]) == 30
    assert results["cv"] == [[2.49985e-13]]
    assert results["transient"][1] == [30.0, 0.710829, 0.655737, 0.0]
    assert results["packet"][4] == [30.0, 2.0, 1.8, 0.711215, 0.710373, 0.000285647, 0.710419]
    assert [row[0] for row in results["alphacap"]] == [0, 1, 2, 4, 8, 16]


@pytest.mark.parametrize("line", ["Error: measure  stop  when(WHEN) : out of interval",
                                  " meas tran stop when v(phi2e)=1.62 fall=1 td=3.3e-06 failed!",
                                  "packet 30 2 1.8 0.70872 0.652754 0.000262015",
                                  "readout 30 0.708352 nan 0",
                                  "cv 2.5e-13 extra"])
def test_an_error_or_garbled_line_voids_the_run(line):
    text = (CASES / "accuracy_spice.log").read_text() + line + "\n"
    with pytest.raises(accuracy.AccuracyError):
        accuracy.parse_spice(text)


def test_a_missing_section_fails():
    text = "\n".join(line for line in (CASES / "accuracy_spice.log").read_text().splitlines()
                     if not line.startswith("alphacap"))
    with pytest.raises(accuracy.AccuracyError, match="alphacap"):
        accuracy.parse_spice(text)


# CORE STATE
def test_a_running_sweep_passes():
    table = accuracy.readout_table(running_readout())
    assert table[0][0] == -40 and table[-1][0] == 105


@pytest.mark.parametrize("index", [0, 17, 29])
def test_a_point_in_the_zero_current_state_fails(index):
    rows = running_readout()
    rows[index][1] = 0.31
    with pytest.raises(accuracy.AccuracyError, match="core off"):
        accuracy.readout_table(rows)


def test_a_dvbe_far_from_kt_ln8_fails():
    rows = running_readout()
    rows[20][2] *= 0.5
    with pytest.raises(accuracy.AccuracyError, match="kT/q ln 8"):
        accuracy.readout_table(rows)


def test_a_coarse_or_short_sweep_fails():
    with pytest.raises(accuracy.AccuracyError, match="more than 5 C"):
        accuracy.readout_table(running_readout(step=10)[:-1] + [running_readout()[-1]])
    with pytest.raises(accuracy.AccuracyError, match="not the range"):
        accuracy.readout_table(running_readout()[:-1])


def test_readout_is_interpolated():
    table = accuracy.readout_table(running_readout())
    vbe, dvbe = accuracy.readout_at(table, 32.5)
    assert vbe == pytest.approx(0.71 - 1.75e-3 * 2.5, abs=1e-9)
    assert dvbe == pytest.approx((1.02 * vt_ln8(30) + 1.02 * vt_ln8(35)) / 2, rel=1e-9)


# CAPACITANCES
def ac_rows(base=2.385e-12, unit=7.2e-15, emitter=7.2e-3, skew=0.0):
    rows = []
    for code in accuracy.MEASURED_CODES:
        capacitance = base + unit * code + (skew if code == 8 else 0.0)
        current = 1j * OMEGA * capacitance * emitter
        rows.append([code, current.real, current.imag, emitter, 0.0])
    return rows


def test_capacitances_at_every_code():
    table = accuracy.alpha_capacitances(ac_rows())
    assert table[0] == pytest.approx(2.385e-12, rel=1e-9)
    assert table[16] == pytest.approx(2.5002e-12, rel=1e-9)
    assert table[21] - table[20] == pytest.approx(7.2e-15, rel=1e-6)
    assert table[31] == pytest.approx(2.385e-12 + 31 * 7.2e-15, rel=1e-9)


@pytest.mark.parametrize("skew", [-8e-15, 8e-15])
def test_a_bit_with_a_unit_too_many_or_too_few_fails(skew):
    with pytest.raises(accuracy.AccuracyError, match="trim bit 3"):
        accuracy.alpha_capacitances(ac_rows(skew=skew))
    accuracy.alpha_capacitances(ac_rows(skew=skew / 4))


def test_an_emitter_without_bias_fails():
    # kT/q over 1 uA into 26 mV / 3 nA: the emitter of a core that is off
    with pytest.raises(accuracy.AccuracyError, match="core off"):
        accuracy.alpha_capacitances(ac_rows(emitter=8.7))


# PACKETS
def packet_rows(vbe=0.7, dvbe=0.055, shortfall=0.002, drift=-0.0008):
    # cycle 1 is left out; cycles 2 and 4 select Cv, 3 and 5 alpha*Cv
    alpha = [vbe + 1e-4, vbe + 1e-4 - dvbe * (1 - shortfall), 2e-4, 2e-4]
    cv = [vbe, vbe + drift, 2e-4, 2e-4 + vbe * (1 - 0.001)]
    return [[1, 0.0, vbe, vbe - dvbe, 0.0, 0.0],
            [2, 1.8, cv[0], cv[1], cv[2], cv[3]],
            [3, 0.0, alpha[0], alpha[1], alpha[2], alpha[3]],
            [4, 1.8, cv[0], cv[1], cv[2], cv[3]],
            [5, 0.0, alpha[0], alpha[1], alpha[2], alpha[3]]]


def test_effective_alpha_known_answer():
    # alpha packet 2.5 pF * 0.998 * 55 mV, Cv packet 0.25 pF * 0.999 * 0.7 V less 2.5 pF * 0.8 mV of drift:
    # alpha = (2.5 * 0.998) / ((0.25 * 0.6993 - 2.5 * 0.0008) / 0.7) = 2.495 / 0.246893 = 10.10560
    capacitances = [2.5e-12] * 32
    row = accuracy.effective_alpha(30, 0.7, 0.055, packet_rows(), capacitances, 0.25e-12, 1.8)
    assert row[16] == pytest.approx(2.495 / ((0.25 * 0.6993 - 2.5 * 0.0008) / 0.7), rel=1e-6)
    assert row[16] == pytest.approx(10.10560, rel=1e-5)


def test_effective_alpha_follows_the_drift_sign():
    capacitances = [2.5e-12] * 32
    down = accuracy.effective_alpha(30, 0.7, 0.055, packet_rows(drift=-0.0008), capacitances, 0.25e-12, 1.8)[0]
    up = accuracy.effective_alpha(30, 0.7, 0.055, packet_rows(drift=0.0008), capacitances, 0.25e-12, 1.8)[0]
    assert down > up
    assert down / up == pytest.approx((0.25 * 0.6993 + 2.5 * 0.0008) / (0.25 * 0.6993 - 2.5 * 0.0008), rel=1e-6)


def test_a_cycle_that_moved_neither_packet_fails():
    rows = packet_rows()
    rows[2][3] = rows[2][2]
    with pytest.raises(accuracy.AccuracyError, match="cycle 3"):
        accuracy.effective_alpha(30, 0.7, 0.055, rows, [2.5e-12] * 32, 0.25e-12, 1.8)


def test_both_packets_are_needed():
    rows = [row for row in packet_rows() if row[1] < 1]
    with pytest.raises(accuracy.AccuracyError, match="both are needed"):
        accuracy.effective_alpha(30, 0.7, 0.055, rows, [2.5e-12] * 32, 0.25e-12, 1.8)


def test_tables_round_trip(tmp_path):
    readout = accuracy.readout_table(running_readout())
    alphas = [(-40.0, [10.0 + 0.01 * code for code in range(32)]), (105.0, [10.5] * 32)]
    path = tmp_path / "tables.txt"
    accuracy.write_tables(path, readout, alphas)
    back_readout, back_alphas = accuracy.read_tables(path)
    assert back_readout[3] == pytest.approx(readout[3])
    assert back_alphas[0][1][7] == pytest.approx(10.07)
    assert accuracy.alpha_at(back_alphas, 32.5, 0) == pytest.approx(10.25)


def test_garbled_tables_fail():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_tables(CASES / "model_tables_garbled.txt")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_tables(CASES / "model_tables_short.txt")


# WORST ERROR
STEP = 0.7


def reading(code):
    return STEP * code


def quantiser(phase, bow=None):
    def convert(temperatures):
        return [math.floor((celsius + (bow(celsius) if bow else 0.0)) / STEP + phase) for celsius in temperatures]
    return convert


def test_worst_error_of_a_plain_quantiser():
    # reading - T = 0.7 * (floor(u) - u + 0.2) with u = T / 0.7 + 0.2, which comes as close as it likes to
    # 0.7 * (0.2 - 1) = -0.56 just below each step and reaches +0.14 on it
    worst, _ = accuracy.worst_error(quantiser(0.2), reading, step=1.0, tolerance=0.01)
    assert 0.56 - 0.01 < worst <= 0.56 + 0.011


@pytest.mark.parametrize("bow, end", [(lambda celsius: 2.0 * ((celsius + 40) / 145) ** 4, 105),
                                      (lambda celsius: 2.0 * ((105 - celsius) / 145) ** 4, -40)])
def test_worst_error_finds_the_worse_end(bow, end):
    # a reading that runs 2 C high at one end only, on top of a centred quantiser: 2.35 C at that end
    worst, where = accuracy.worst_error(quantiser(0.5, bow), reading, step=1.0, tolerance=0.01)
    assert worst == pytest.approx(2.35, abs=0.03)
    assert abs(where - end) < 2


def test_sweep_file_holds_every_converted_temperature(tmp_path):
    # the codes that worst_error leaves behind, written as trimmed reading minus T: 0.7 * code - T
    codes = {}
    accuracy.worst_error(quantiser(0.2), reading, step=1.0, tolerance=0.01, codes=codes)
    assert min(codes) == -40 and max(codes) == 105 and len(codes) > 146
    path = tmp_path / "accuracy_sweep.txt"
    accuracy.write_sweep(path, {-40.0: 10, 30.0: 100}, lambda code: 0.5 * code)
    assert path.read_text().splitlines()[1:] == ["-40.0000 45.0000", "30.0000 20.0000"]


def test_a_code_that_falls_with_temperature_fails():
    def convert(temperatures):
        return [500 - int(celsius) for celsius in temperatures]
    with pytest.raises(accuracy.AccuracyError, match="falls"):
        accuracy.worst_error(convert, reading, step=1.0)


# READING CONSTANTS
def linear_tables(bow=0.0):
    # alpha 10 and Vbe 0.7 V everywhere, dVbe chosen so that mu = (T + 280) / 700 + bow * ((T - 32.5) / 72.5)^2
    readout = []
    for celsius in range(-40, 106, 5):
        mu = (celsius + 280) / 700 + bow * ((celsius - 32.5) / 72.5) ** 2
        readout.append((float(celsius), 0.7, 0.7 * mu / (10 * (1 - mu))))
    return readout, [(30.0, [10.0] * 32)]


def test_fit_of_a_straight_density():
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables())
    assert slope == pytest.approx(700, rel=2e-4)
    assert offset == pytest.approx(-280 - 0.5 * 700 / 1023, abs=0.05)
    assert trim_reading == pytest.approx(30, abs=0.05)
    assert worst < 0.02


def test_fit_takes_the_integrator_residue():
    # With Vbe + alpha dVbe = 0.7 / (1 - mu), a residue of 7 mV on Cv moves mu to 0.99 mu + 0.01, so the line
    # through the same temperatures has slope 700 / 0.99 and offset -280 - 7 / 0.99. A residue of the other
    # sign moves it the other way.
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(), residue=0.007)
    assert slope == pytest.approx(700 / 0.99, rel=2e-4)
    assert offset == pytest.approx(-280 - 7 / 0.99 - 0.5 * slope / 1023, abs=0.05)
    assert worst < 0.02
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(), residue=-0.007)
    assert slope == pytest.approx(700 / 1.01, rel=2e-4)
    assert offset == pytest.approx(-280 + 7 / 1.01 - 0.5 * slope / 1023, abs=0.05)


def test_fit_halves_a_bow():
    # A parabola of height h over the range is met within h / 2 by the best line: 0.001 * 700 / 2 = 0.35 C.
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(bow=0.001))
    assert worst == pytest.approx(0.35, abs=0.03)


# TRIM SCRIPT CALL
def test_the_trim_script_is_called_as_a_tester_would():
    assert 0 <= accuracy.run_trim(454, 16) <= 31
    with pytest.raises(accuracy.AccuracyError, match="refused"):
        accuracy.run_trim(100, 16)
