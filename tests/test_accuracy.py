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
    assert results["readout"][0] == [-40.0, 0.827701, 0.0422817, 0.0]
    assert len(results["readout"]) == 30
    assert results["cv"] == [[2.49985e-13, 9.99045e-13]]
    assert results["transient"][1] == [30.0, 0.710757, 0.655666, 0.0]
    assert results["packet"][4] == [30.0, 1.0, 4.27951e-08, 0.710757, 0.65565, 8.07907e-10, 1.54188e-07,
                                    0.715849, 0.577635]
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


def test_known_log_integrator_steps(monkeypatch):
    # the closed loop at tt takes alpha*Cv, Cv, alpha*Cv, Cv at -40 and 30 C; at 30 C the Cv steps of
    # 0.25022 * -0.71076 V land 0.29 mV below their packets, the alpha*Cv step 0.37 mV
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    results = accuracy.parse_spice((CASES / "accuracy_spice.log").read_text())
    readout = accuracy.readout_table(results["readout"])
    alphas = accuracy.alpha_table(results, readout, accuracy.alpha_capacitances(results["alphacap"]))
    ratio = accuracy.cap_ratio(results)
    assert ratio == pytest.approx(2.49985e-13 / 9.99045e-13, rel=1e-9)
    table = accuracy.integrator_table(results, readout, alphas, ratio, HIGH)
    assert [row[0] for row in table] == [-40.0, 30.0, 105.0]
    assert table[1][1] == pytest.approx(-0.28707e-3, abs=2e-6)
    assert table[1][2] == pytest.approx(-0.37328e-3, abs=2e-6)
    assert table[1][3] == pytest.approx(0.627e-3, abs=2e-6)
    assert table[0][1] == pytest.approx(-0.061875e-3, abs=2e-6)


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


# INTEGRATOR STEPS
# Cv / Cint 0.25, Vbe 0.7 V, dVbe 55 mV, alpha 10 at trim code 16: a Cv step of -175 mV and an alpha*Cv step of
# +137.5 mV. The rows give residues of -1.2 mV after a 1 and -0.4 mV after a 0, and a reset 3 mV above vth.
HIGH = 1.8


def loop_rows(after_one=-1.2e-3, after_zero=-0.4e-3, reset=3e-3, selects=(0, 1, 0, 1), celsius=30.0):
    steps = {1: 0.25 * -0.7 + after_one, 0: 0.25 * 10.0 * 0.055 + after_zero}
    state = reset
    rows = []
    for cycle, select in enumerate(selects, start=1):
        state += steps[select]
        rows.append([celsius, cycle, HIGH * select, 0.7, 0.645, 0.0, 0.7, 0.6 + state, 0.6])
    return rows


def loop_results(rows):
    return {"transient": [[rows[0][0], 0.7, 0.645, 0.0]], "packet": rows}


def flat_readout():
    return [(celsius, 0.7, 0.055) for celsius in (-40.0, 30.0, 105.0)]


def test_integrator_residues_known_answer():
    table = accuracy.integrator_table(loop_results(loop_rows()), flat_readout(), [(30.0, [10.0] * 32)], 0.25, HIGH)
    assert len(table) == 1
    celsius, after_one, after_zero, reset = table[0]
    assert celsius == 30.0
    assert after_one == pytest.approx(-1.2e-3, abs=1e-9)
    assert after_zero == pytest.approx(-0.4e-3, abs=1e-9)
    assert reset == pytest.approx(3e-3, abs=1e-9)


def test_integrator_residues_keep_their_decision():
    # unequal residues in both orders, and a loop that took two Cv packets in a row from a reset 100 mV high
    table = accuracy.integrator_table(loop_results(loop_rows(after_one=0.5e-3, after_zero=-2e-3, reset=0.1,
                                                             selects=(0, 1, 1, 0))),
                                      flat_readout(), [(30.0, [10.0] * 32)], 0.25, HIGH)
    assert table[0][3] == pytest.approx(0.1, abs=1e-9)
    assert table[0][1] == pytest.approx(0.5e-3, abs=1e-9)
    assert table[0][2] == pytest.approx(-2e-3, abs=1e-9)


def test_a_decision_against_the_sign_of_vint_fails():
    # from a reset 50 mV low, cycle 2 leaves vint 89 mV below vth, and cycle 3 takes Cv all the same
    with pytest.raises(accuracy.AccuracyError, match="decided 1 before cycle 3"):
        accuracy.integrator_table(loop_results(loop_rows(reset=-0.05, selects=(0, 1, 1, 0))), flat_readout(),
                                  [(30.0, [10.0] * 32)], 0.25, HIGH)
    # and the other way round: a 0 after vint 138 mV above vth
    with pytest.raises(accuracy.AccuracyError, match="decided 0 before cycle 2"):
        accuracy.integrator_table(loop_results(loop_rows(selects=(0, 0, 1, 1))), flat_readout(),
                                  [(30.0, [10.0] * 32)], 0.25, HIGH)


def test_a_loop_without_both_packets_fails():
    with pytest.raises(accuracy.AccuracyError, match="both are needed"):
        accuracy.integrator_table(loop_results(loop_rows(reset=0.3, selects=(0, 1, 1, 1))), flat_readout(),
                                  [(30.0, [10.0] * 32)], 0.25, HIGH)


def test_a_first_cycle_that_took_cv_fails():
    with pytest.raises(accuracy.AccuracyError, match="cycle 1"):
        accuracy.integrator_table(loop_results(loop_rows(selects=(1, 0, 1, 0))), flat_readout(),
                                  [(30.0, [10.0] * 32)], 0.25, HIGH)


def test_an_integrator_that_does_not_integrate_fails():
    rows = loop_rows()
    for row in rows:
        row[7] = 0.6
    with pytest.raises(accuracy.AccuracyError, match="stepped"):
        accuracy.integrator_table(loop_results(rows), flat_readout(), [(30.0, [10.0] * 32)], 0.25, HIGH)


def test_missing_or_repeated_cycles_fail():
    rows = loop_rows()
    with pytest.raises(accuracy.AccuracyError, match="cycles"):
        accuracy.integrator_table(loop_results(rows[:3]), flat_readout(), [(30.0, [10.0] * 32)], 0.25, HIGH)
    with pytest.raises(accuracy.AccuracyError, match="cycles"):
        accuracy.integrator_table(loop_results(rows + [rows[3]]), flat_readout(), [(30.0, [10.0] * 32)], 0.25, HIGH)


def test_cap_ratio():
    assert accuracy.cap_ratio({"cv": [[0.25e-12, 1.0e-12]]}) == pytest.approx(0.25)
    with pytest.raises(accuracy.AccuracyError, match="Cint"):
        accuracy.cap_ratio({"cv": [[0.25e-12, 0.0]]})


def test_integrator_is_interpolated_and_held_flat():
    integrator = [(-40.0, -1e-3, -2e-3, 1e-3), (105.0, -3e-3, 0.0, 2e-3)]
    assert accuracy.integrator_at(integrator, 32.5) == pytest.approx((-2e-3, -1e-3, 1.5e-3))
    assert accuracy.integrator_at(integrator, -45.0) == pytest.approx((-1e-3, -2e-3, 1e-3))
    assert accuracy.integrator_at(integrator, 110.0) == pytest.approx((-3e-3, 0.0, 2e-3))


def test_tables_round_trip(tmp_path):
    readout = accuracy.readout_table(running_readout())
    alphas = [(-40.0, [10.0 + 0.01 * code for code in range(32)]), (105.0, [10.5] * 32)]
    integrator = [(-40.0, -1e-3, -2e-3, 1e-3), (30.0, -1.5e-3, -1e-3, 1.2e-3), (105.0, -3e-3, 0.0, 2e-3)]
    path = tmp_path / "tables.txt"
    accuracy.write_tables(path, readout, alphas, integrator)
    back_readout, back_alphas, back_integrator = accuracy.read_tables(path)
    assert back_readout[3] == pytest.approx(readout[3])
    assert back_alphas[0][1][7] == pytest.approx(10.07)
    assert accuracy.alpha_at(back_alphas, 32.5, 0) == pytest.approx(10.25)
    assert back_integrator[1] == pytest.approx(integrator[1])


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_tables(CASES / "model_tables_garbled.txt")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_tables(CASES / "model_tables_short.txt")
    text = (CASES / "model_tables_flat.txt").read_text()
    without = tmp_path / "without_integrator.txt"
    without.write_text(text[:text.index("integrator")])
    with pytest.raises(accuracy.AccuracyError, match="integrator"):
        accuracy.read_tables(without)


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
def linear_tables(bow=0.0, after_one=0.0, after_zero=0.0):
    # alpha 10 and Vbe 0.7 V everywhere, dVbe chosen so that mu = (T + 280) / 700 + bow * ((T - 32.5) / 72.5)^2
    # without residues; Cv / Cint is 0.25
    readout = []
    for celsius in range(-40, 106, 5):
        mu = (celsius + 280) / 700 + bow * ((celsius - 32.5) / 72.5) ** 2
        readout.append((float(celsius), 0.7, 0.7 * mu / (10 * (1 - mu))))
    return readout, [(30.0, [10.0] * 32)], [(30.0, after_one, after_zero, 0.0)], 0.25


def test_fit_of_a_straight_density():
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables())
    assert slope == pytest.approx(700, rel=2e-4)
    assert offset == pytest.approx(-280 - 0.5 * 700 / 1023, abs=0.05)
    assert trim_reading == pytest.approx(30, abs=0.05)
    assert worst < 0.02


def test_fit_takes_an_equal_residue():
    # With Vbe + alpha dVbe = 0.7 / (1 - mu), a residue of 1.75 mV on vint, 7 mV on Cv, after both decisions
    # moves mu to 0.99 mu + 0.01, so the line through the same temperatures has slope 700 / 0.99 and offset
    # -280 - 7 / 0.99. A residue of the other sign moves it the other way.
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(after_one=1.75e-3, after_zero=1.75e-3))
    assert slope == pytest.approx(700 / 0.99, rel=2e-4)
    assert offset == pytest.approx(-280 - 7 / 0.99 - 0.5 * slope / 1023, abs=0.05)
    assert worst < 0.02
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(after_one=-1.75e-3,
                                                                             after_zero=-1.75e-3))
    assert slope == pytest.approx(700 / 1.01, rel=2e-4)
    assert offset == pytest.approx(-280 + 7 / 1.01 - 0.5 * slope / 1023, abs=0.05)


@pytest.mark.parametrize("after_one, after_zero, density", [(0.0, 0.0, 0.4428571),
                                                             (1.75e-3, 0.0, 0.4453383),
                                                             (0.0, 1.75e-3, 0.4459440),
                                                             (1.75e-3, 1.75e-3, 0.4484286)])
def test_density_keeps_each_residue_to_its_decision(after_one, after_zero, density):
    # At 30 C mu = 310 / 700 without residues: a Cv step s1 = -0.175 V and an alpha*Cv step
    # s0 = 0.175 mu / (1 - mu) = 0.1391026 V on vint. mu = s0 / (s0 - s1) with r = 1.75 mV added to s1 alone
    # (0.1391026 / 0.3123526), to s0 alone (0.1408526 / 0.3158526), or to both (0.99 mu + 0.01).
    readout, alphas, _, cv_over_cint = linear_tables()
    integrator = [(30.0, after_one, after_zero, 0.0)]
    assert accuracy.density_at(readout, alphas, integrator, cv_over_cint, 30.0, 16) == pytest.approx(density,
                                                                                                       abs=1e-7)


def test_fit_halves_a_bow():
    # A parabola of height h over the range is met within h / 2 by the best line: 0.001 * 700 / 2 = 0.35 C.
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(bow=0.001))
    assert worst == pytest.approx(0.35, abs=0.03)


# TRIM SCRIPT CALL
def test_the_trim_script_is_called_as_a_tester_would():
    assert 0 <= accuracy.run_trim(454, 16) <= 31
    with pytest.raises(accuracy.AccuracyError, match="refused"):
        accuracy.run_trim(100, 16)
