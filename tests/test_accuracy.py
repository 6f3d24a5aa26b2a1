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
    assert len(results["readout"]) == 6
    assert results["cv"] == [[2.49985e-13, 2.49985e-13]]
    assert results["cint"] == [[1.49605e-12, 1.49605e-12]]
    assert results["transient"][1] == [105.0, 0.577654, 0.508737, 0.0]
    assert results["packet"][1] == [-40.0, 2.0, 1.8, -9.77232e-08, -0.135311, 0.0010593, 0.827693, 0.827612,
                                    -6.79818e-08, 0.827614, 0.785413, 0.785334, 0.827693, 2.25165e-06]
    assert [row[0] for row in results["packet"]].count(105.0) == 5
    assert [row[0] for row in results["alphacap"]] == [0, 1, 2, 4, 8, 16]


def cubic_readout(offsets=()):
    # Vbe with a bend of 1e-6 V/C^2 and a cubic term, dVbe on kT/q ln 8, at six points 29 C apart; offsets adds
    # (index, column, volts) to single points
    rows = []
    for index, celsius in enumerate(range(-40, 106, 29)):
        vbe = 0.71 - 1.75e-3 * (celsius - 30) - 1e-6 * (celsius - 30) ** 2 + 2e-9 * (celsius - 30) ** 3
        row = [float(celsius), vbe, 1.02 * vt_ln8(celsius)]
        for where, column, volts in offsets:
            if where == index:
                row[column] += volts
        rows.append(row)
    return accuracy.readout_table(rows)


def test_readout_curve_known_answer():
    curve, worst = accuracy.readout_curve(cubic_readout())
    assert len(curve) == 59 and curve[0][0] == -40 and curve[-1][0] == 105 and curve[28][0] == pytest.approx(30)
    # Vbe at 30 C is 0.71 V, at 105 C 0.71 - 0.13125 - 0.005625 + 0.00084375 = 0.57396875 V
    assert curve[28][1] == pytest.approx(0.71, abs=1e-9)
    assert curve[-1][1] == pytest.approx(0.57396875, abs=1e-9)
    assert curve[10][2] == pytest.approx(1.02 * vt_ln8(-15), abs=1e-9)
    assert worst < 1e-9


def test_readout_curve_spreads_a_small_miss_and_refuses_a_large_one():
    # a point in the middle keeps 0.54 of its own miss against the cubic of six
    curve, worst = accuracy.readout_curve(cubic_readout([(2, 2, 30e-6)]))
    assert worst == pytest.approx(0.54 * 30e-6, rel=0.02)
    assert curve[0][2] == pytest.approx(1.02 * vt_ln8(-40), abs=10e-6)
    for column, name in ((1, "Vbe"), (2, "dVbe")):
        for volts in (150e-6, -150e-6):
            with pytest.raises(accuracy.AccuracyError, match=f"^{name} at 18 C lies"):
                accuracy.readout_curve(cubic_readout([(2, column, volts)]))


def test_readout_curve_needs_a_point_to_spare():
    with pytest.raises(accuracy.AccuracyError, match="4 readout points"):
        accuracy.readout_curve(cubic_readout()[:2] + cubic_readout()[4:])


def test_the_known_log_gives_the_tables_of_the_typical_part(monkeypatch):
    # tt without mismatch: alpha 10.003 at -40 C and 10.001 at 105 C at trim code 16, the integrator's gain
    # 0.9985 and 0.9988, and its residue -57 uV at -40 C and +7 uV at 105 C
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    results = accuracy.parse_spice((CASES / "accuracy_spice.log").read_text())
    readout, fit = accuracy.readout_curve(accuracy.readout_table(results["readout"]))
    assert fit < 5e-6
    cv = accuracy.read_cv(results)
    alphas_p, alphas_n = accuracy.alpha_capacitances(results["alphacap"], cv)
    alphas, integrator = accuracy.channel_tables(results, readout, alphas_p, alphas_n, cv, accuracy.read_cint(results))
    assert [row[1][16] for row in alphas] == pytest.approx([10.0029, 10.0013], abs=1e-4)
    (cold, cold_fit), (hot, hot_fit) = integrator
    assert (cold, hot) == (-40, 105)
    assert cold_fit["gain"] == pytest.approx(0.99852, abs=1e-5) and hot_fit["gain"] == pytest.approx(0.99883, abs=1e-5)
    assert cold_fit["residue"] == pytest.approx(-57.1e-6, abs=0.2e-6)
    assert hot_fit["residue"] == pytest.approx(6.9e-6, abs=0.2e-6)
    assert cold_fit["misfit"] < 10e-6 and hot_fit["misfit"] < 30e-6


@pytest.mark.parametrize("drop, keep", [(105.0, 5), (-40.0, 6)])
def test_a_packet_run_missing_or_short_fails(monkeypatch, drop, keep):
    # both ends must be there, each with its own count of cycles
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    results = accuracy.parse_spice((CASES / "accuracy_spice.log").read_text())
    readout = accuracy.readout_table(results["readout"])
    cv = accuracy.read_cv(results)
    alphas_p, alphas_n = accuracy.alpha_capacitances(results["alphacap"], cv)
    cint = accuracy.read_cint(results)
    missing = dict(results, transient=[row for row in results["transient"] if row[0] != drop])
    with pytest.raises(accuracy.AccuracyError, match="packet runs at"):
        accuracy.channel_tables(missing, readout, alphas_p, alphas_n, cv, cint)
    packets = [row for row in results["packet"] if row[0] != drop or row[1] < keep]
    with pytest.raises(accuracy.AccuracyError, match="cycles"):
        accuracy.channel_tables(dict(results, packet=packets), readout, alphas_p, alphas_n, cv, cint)


@pytest.mark.parametrize("line", ["Error: measure  stop  when(WHEN) : out of interval",
                                  " meas tran stop when v(phi2e)=1.62 fall=1 td=3.3e-06 failed!",
                                  "packet 30 2 1.8 1.8 0.1 0.001 0.70872 0.652754 0.000262015",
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
    with pytest.raises(accuracy.AccuracyError, match="more than 29 C"):
        accuracy.readout_table(running_readout(step=35)[:-1] + [running_readout()[-1]])
    with pytest.raises(accuracy.AccuracyError, match="not the range"):
        accuracy.readout_table(running_readout()[:-1])


def test_readout_is_interpolated():
    table = accuracy.readout_table(running_readout())
    vbe, dvbe = accuracy.readout_at(table, 32.5)
    assert vbe == pytest.approx(0.71 - 1.75e-3 * 2.5, abs=1e-9)
    assert dvbe == pytest.approx((1.02 * vt_ln8(30) + 1.02 * vt_ln8(35)) / 2, rel=1e-9)


# CAPACITANCES
CV = (0.25e-12, 0.251e-12)


def ac_rows(base=(2.385e-12, 2.39e-12), unit=7.2e-15, emitters=(7.2e-3, 7.3e-3j), skew=0.0, cv=CV, leak=0.0):
    """AC runs of the readout deck for halves whose alpha*Cv are base plus the units of the code, the N half's
    holding its Cv on QR1 and the P half's leak on QR8, with QR8 driven in quadrature."""
    rows = []
    e1, e8 = emitters
    for code in accuracy.MEASURED_CODES:
        alpha_p = base[0] + unit * code + (skew if code == 8 else 0.0)
        alpha_n = base[1] + unit * code
        p = 1j * OMEGA * (alpha_p * e1 + leak * e8)
        n = 1j * OMEGA * (cv[1] * e1 + alpha_n * e8)
        rows.append([code, p.real, p.imag, n.real, n.imag, e1.real, e1.imag, e8.real, e8.imag])
    return rows


def test_capacitances_at_every_code():
    alphas_p, alphas_n = accuracy.alpha_capacitances(ac_rows(), CV)
    assert alphas_p[0] == pytest.approx(2.385e-12, rel=1e-9)
    assert alphas_n[0] == pytest.approx(2.39e-12, rel=1e-9)
    assert alphas_p[16] == pytest.approx(2.5002e-12, rel=1e-9)
    assert alphas_n[21] - alphas_n[20] == pytest.approx(7.2e-15, rel=1e-6)
    assert alphas_p[31] == pytest.approx(2.385e-12 + 31 * 7.2e-15, rel=1e-9)


def test_the_halves_are_told_apart():
    # the same runs with the halves' bases swapped give swapped tables
    alphas_p, alphas_n = accuracy.alpha_capacitances(ac_rows(base=(2.39e-12, 2.385e-12)), CV)
    assert alphas_p[0] == pytest.approx(2.39e-12, rel=1e-9)
    assert alphas_n[0] == pytest.approx(2.385e-12, rel=1e-9)


@pytest.mark.parametrize("skew", [-8e-15, 8e-15])
def test_a_bit_with_a_unit_too_many_or_too_few_fails(skew):
    with pytest.raises(accuracy.AccuracyError, match="trim bit 3 of the P half"):
        accuracy.alpha_capacitances(ac_rows(skew=skew), CV)
    accuracy.alpha_capacitances(ac_rows(skew=skew / 4), CV)


def test_an_emitter_without_bias_fails():
    # kT/q over 1 uA into 26 mV / 3 nA: the emitter of a core that is off
    with pytest.raises(accuracy.AccuracyError, match="core off"):
        accuracy.alpha_capacitances(ac_rows(emitters=(8.7, 7.3e-3j)), CV)
    with pytest.raises(accuracy.AccuracyError, match="core off"):
        accuracy.alpha_capacitances(ac_rows(emitters=(7.2e-3, 8.7j)), CV)


def test_emitters_in_phase_fail():
    with pytest.raises(accuracy.AccuracyError, match="quadrature"):
        accuracy.alpha_capacitances(ac_rows(emitters=(7.2e-3, 7.3e-3)), CV)


def test_a_half_wired_to_the_wrong_emitter_fails():
    with pytest.raises(accuracy.AccuracyError, match="P half couples"):
        accuracy.alpha_capacitances(ac_rows(leak=0.1e-12), CV)
    with pytest.raises(accuracy.AccuracyError, match="N half couples"):
        accuracy.alpha_capacitances(ac_rows(), (0.25e-12, 0.3e-12))


def test_cv_and_cint_are_read():
    assert accuracy.read_cv({"cv": [[0.25e-12, 0.251e-12]]}) == (0.25e-12, 0.251e-12)
    assert accuracy.read_cint({"cint": [[1.0e-12, 1.02e-12]]}) == pytest.approx(1.01e-12)
    with pytest.raises(accuracy.AccuracyError, match="N half"):
        accuracy.read_cv({"cv": [[0.25e-12, 0.0]]})
    with pytest.raises(accuracy.AccuracyError, match="more than once"):
        accuracy.read_cint({"cint": [[1e-12, 1e-12], [1e-12, 1e-12]]})


# PACKETS
VBE = 0.83
DVBE = 0.0424
CAPS = (2.5e-12, 0.25e-12, 2.5e-12, 0.25e-12)
CINT = 1.5e-12
CYCLES = 6


def packet_rows(vbe=VBE, dvbe=DVBE, shortfall=0.002, drift=-0.0008, gain=0.999, memory=-1e-3, leak=0.0,
                residue=-0.1e-3, reset=1.5e-3, cint=CINT, caps=CAPS, kinds=None, common=2e-3, wobble=0.0,
                wobble_cycle=CYCLES):
    """The packet deck's rows of one temperature for a channel that follows the model's equations in a closed
    loop of six cycles: the alpha*Cv plates settle short by shortfall, the held alpha*Cv plates of the Cv packets
    rise by drift on the P side and fall as much on the N side, and x steps by gain * u + memory * (u before)
    - leak * x + residue (plus wobble on the step of wobble_cycle). kinds forces the packets instead of the loop.
    With the
    defaults the steps are +141 and -276 mV, and the loop takes alpha, Cv, alpha, Cv, alpha, alpha."""
    rows = []
    x = reset
    decided = False
    previous = None
    for cycle in range(1, CYCLES + 1):
        kind = kinds[cycle - 1] if kinds else ("cv" if decided else "alpha")
        if kind == "cv":
            swings = (-drift, -vbe * 0.999, drift, vbe * 0.999)
        else:
            swings = (dvbe * (1 - shortfall), 0.0, -dvbe * (1 - shortfall), 0.0)
        unit = (caps[0] * swings[0] + caps[1] * swings[1] - caps[2] * swings[2] - caps[3] * swings[3]) / cint
        previous = unit if previous is None else previous
        x = (1 - leak) * x + gain * unit + memory * previous + residue
        x += wobble if cycle == wobble_cycle else 0.0
        decided = x > 0
        previous = unit
        plates = []
        for swing in swings:
            plates += [0.5, 0.5 - swing]
        rows.append([cycle, 1.8 if kind == "cv" else 0.0, 1.8 if decided else 1e-6, x, common, *plates])
    return rows


def packets(**options):
    return accuracy.read_packets(30, packet_rows(**options), VBE, DVBE, 1.8, CYCLES)


def unchecked_packets(**options):
    return [accuracy.packet_from_row(row, 1.8) for row in packet_rows(**options)]


def test_the_loop_of_the_test_channel():
    assert [packet.takes_cv for packet in packets()] == [False, True, False, True, False, False]
    assert [round(packet.difference, 3) for packet in packets()] == [0.142, -0.132, 0.01, -0.264, -0.123, 0.018]


def test_effective_alpha_known_answer():
    # alpha packets 2 x 2.5 pF * 0.998 * 42.4 mV, Cv packets 2 x 0.25 pF * 0.999 * 0.83 V less 2 x 2.5 pF * 0.8 mV
    # of drift: alpha = (2.5 * 0.998) / ((0.25 * 0.82917 - 2.5 * 0.0008) / 0.83) = 2.495 / 0.247340 = 10.08733
    cv = (0.25e-12, 0.25e-12)
    row = accuracy.effective_alpha(30, VBE, DVBE, packets(), [2.5e-12] * 32, [2.5e-12] * 32, cv)
    assert row[16] == pytest.approx(2.495 / ((0.25 * 0.999 * 0.83 - 2.5 * 0.0008) / 0.83), rel=1e-6)
    assert row[16] == pytest.approx(10.08733, rel=1e-5)


def test_effective_alpha_is_the_sum_of_the_halves():
    # alpha*Cv 2.4 and 2.6 pF over Cv 0.24 and 0.26 pF is 10, whichever half holds which
    for alphas, cv in (((2.4e-12, 2.6e-12), (0.24e-12, 0.26e-12)), ((2.6e-12, 2.4e-12), (0.26e-12, 0.24e-12))):
        rows = packet_rows(shortfall=0.0, drift=0.0, caps=(alphas[0], cv[0], alphas[1], cv[1]))
        found = accuracy.read_packets(30, rows, VBE, DVBE, 1.8, CYCLES)
        row = accuracy.effective_alpha(30, VBE, DVBE, found, [alphas[0]] * 32, [alphas[1]] * 32, cv)
        assert row[0] == pytest.approx(10 / 0.999, rel=1e-6)


def test_effective_alpha_follows_the_drift_sign():
    capacitances = [2.5e-12] * 32
    cv = (0.25e-12, 0.25e-12)
    down = accuracy.effective_alpha(30, VBE, DVBE, packets(drift=-0.0008), capacitances, capacitances, cv)[0]
    up = accuracy.effective_alpha(30, VBE, DVBE, packets(drift=0.0008), capacitances, capacitances, cv)[0]
    assert down > up
    assert down / up == pytest.approx((0.25 * 0.999 * 0.83 + 2.5 * 0.0008) / (0.25 * 0.999 * 0.83 - 2.5 * 0.0008),
                                      rel=1e-6)


# columns of a row: cycle, select, decision, x, common, then start and stop of the P half's alpha*Cv and Cv plates
# and of the N half's
@pytest.mark.parametrize("cycle, column, value", [(3, 6, 0.5), (2, 12, 0.5), (2, 6, 0.5 - DVBE), (3, 8, 0.49),
                                                  (4, 10, 0.5 + DVBE)])
def test_a_cycle_that_moved_the_wrong_plates_fails(cycle, column, value):
    rows = packet_rows()
    rows[cycle - 1][column] = value
    with pytest.raises(accuracy.AccuracyError, match=f"cycle {cycle}"):
        accuracy.read_packets(30, rows, VBE, DVBE, 1.8, CYCLES)


def test_a_packet_that_the_loop_did_not_choose_fails():
    with pytest.raises(accuracy.AccuracyError, match="cycle 1 .* should select alpha"):
        packets(kinds=("cv", "cv", "alpha", "cv", "alpha", "alpha"))
    with pytest.raises(accuracy.AccuracyError, match="cycle 3 .* should select alpha"):
        packets(kinds=("alpha", "cv", "cv", "alpha", "alpha", "alpha"))


@pytest.mark.parametrize("cycle, level, message", [(5, 1.8, "decided 1"), (6, 1e-6, "decided 0"), (4, 0.9, "bs is")])
def test_a_decision_against_the_state_fails(cycle, level, message):
    rows = packet_rows()
    rows[cycle - 1][2] = level
    with pytest.raises(accuracy.AccuracyError, match=message):
        accuracy.read_packets(30, rows, VBE, DVBE, 1.8, CYCLES)


def test_a_close_decision_may_go_either_way():
    # x is 9.6 mV at cycle 3, inside the 10 mV margin: a decision of 0 there is taken, and cycle 4 follows it
    rows = packet_rows(kinds=("alpha", "cv", "alpha", "alpha", "cv", "alpha"))
    rows[2][2] = 1e-6
    assert [packet.takes_cv for packet in accuracy.read_packets(30, rows, VBE, DVBE, 1.8, CYCLES)][3] is False


def test_missing_or_repeated_cycles_fail():
    with pytest.raises(accuracy.AccuracyError, match="cycles"):
        accuracy.read_packets(30, packet_rows()[:5], VBE, DVBE, 1.8, CYCLES)
    with pytest.raises(accuracy.AccuracyError, match="cycles"):
        accuracy.read_packets(30, packet_rows() + [packet_rows()[3]], VBE, DVBE, 1.8, CYCLES)


@pytest.mark.parametrize("common", [0.16, -0.16])
def test_outputs_off_their_common_mode_fail(common):
    with pytest.raises(accuracy.AccuracyError, match="off vcm"):
        packets(common=common)


def test_both_packets_are_needed():
    found = unchecked_packets(kinds=("alpha",) * 6)
    with pytest.raises(accuracy.AccuracyError, match="both are needed"):
        accuracy.effective_alpha(30, VBE, DVBE, found, [2.5e-12] * 32, [2.5e-12] * 32, (0.25e-12, 0.25e-12))


# INTEGRATOR
def test_integrator_fit_known_answer():
    # steps of gain 0.999 times the packet, less 1e-3 of the packet before, less 0.1 mV, from 1.5 mV: the model's
    # gain is 0.998
    fit = accuracy.integrator_fit(30, packets(), CAPS, CINT)
    assert fit["gain"] == pytest.approx(0.998, rel=1e-9)
    assert fit["memory"] == pytest.approx(-1e-3, abs=1e-9)
    assert fit["residue"] == pytest.approx(-0.1e-3, abs=1e-10)
    assert fit["reset"] == pytest.approx(1.5e-3, abs=1e-9)
    assert fit["misfit"] < 1e-9


def test_integrator_fit_keeps_the_signs():
    fit = accuracy.integrator_fit(30, packets(gain=1.05, memory=2e-3, residue=0.3e-3, reset=-2e-3), CAPS, CINT)
    assert fit["gain"] == pytest.approx(1.052, rel=1e-9)
    assert fit["memory"] == pytest.approx(2e-3, abs=1e-9)
    assert fit["residue"] == pytest.approx(0.3e-3, abs=1e-10)
    assert fit["reset"] == pytest.approx(-2e-3, abs=1e-9)


def test_integrator_fit_scales_with_cint():
    # the same steps read against twice the Cint are twice the gain and the memory
    fit = accuracy.integrator_fit(30, packets(gain=0.5, memory=-0.5e-3), CAPS, 2 * CINT)
    assert fit["gain"] == pytest.approx(0.999, rel=1e-9)
    assert fit["memory"] == pytest.approx(-1e-3, abs=1e-9)


def test_the_held_plates_count_in_the_residue():
    still = accuracy.integrator_fit(30, packets(drift=0.0), CAPS, CINT)
    drifting = accuracy.integrator_fit(30, packets(drift=0.0008), CAPS, CINT)
    assert still["residue"] == pytest.approx(drifting["residue"], abs=1e-10)


def test_the_leak_goes_into_the_residue():
    # A leak of 3e-4 takes 3e-4 of x off every step. The steps start at x = 142, -132, 10, -264 and -122 mV, a
    # mean of -73 mV, so the residue comes out near -0.1 mV + 22 uV, and the steps miss the fit by tens of uV.
    fit = accuracy.integrator_fit(30, packets(leak=3e-4), CAPS, CINT)
    assert fit["residue"] == pytest.approx(-0.1e-3 + 3e-4 * 0.073, abs=5e-6)
    assert 5e-6 < fit["misfit"] < 50e-6


@pytest.mark.parametrize("wobble", [200e-6, -200e-6])
def test_a_step_off_the_fit_fails(wobble):
    # Cycle 5 repeats cycle 3's pair of kinds, so the fit of five steps to three unknowns sees a step there that
    # is off; it spreads 200 uV over the two and misses each by half. Twice that fails.
    fit = accuracy.integrator_fit(30, packets(wobble=wobble, wobble_cycle=5), CAPS, CINT)
    assert fit["misfit"] == pytest.approx(100e-6, rel=0.01)
    with pytest.raises(accuracy.AccuracyError, match="miss the fit"):
        accuracy.integrator_fit(30, packets(wobble=5 * wobble, wobble_cycle=5), CAPS, CINT)


def test_the_single_step_of_a_kind_pair_is_not_checked():
    # cycle 6 is the one step of alpha after alpha, so it alone sets the memory and any error there is taken in
    fit = accuracy.integrator_fit(30, packets(wobble=100e-6), CAPS, CINT)
    assert fit["misfit"] < 1e-9
    assert fit["memory"] != pytest.approx(-1e-3, abs=1e-6)


def test_the_fit_needs_a_repeated_kind_and_a_step_to_spare():
    # alternating packets never show the part of the previous packet apart from the gain
    alternating = unchecked_packets(kinds=("alpha", "cv") * 3)
    with pytest.raises(accuracy.AccuracyError, match="do not separate"):
        accuracy.integrator_fit(30, alternating, CAPS, CINT)
    with pytest.raises(accuracy.AccuracyError, match="do not separate"):
        accuracy.integrator_fit(30, packets()[:4], CAPS, CINT)


@pytest.mark.parametrize("options", [{"gain": 0.5, "memory": 0}, {"memory": 0.02}])
def test_an_integrator_far_from_its_design_fails(options):
    with pytest.raises(accuracy.AccuracyError, match="has gain"):
        accuracy.integrator_fit(30, packets(**options), CAPS, CINT)


def tables(integrator=((-40.0, 0.998, -0.1e-3, 1.5e-3), (105.0, 0.999, -0.3e-3, 2e-3))):
    readout = accuracy.readout_table(running_readout())
    alphas = [(-40.0, [10.0 + 0.01 * code for code in range(32)]), (105.0, [10.5] * 32)]
    fits = [(row[0], {"gain": row[1], "residue": row[2], "reset": row[3]}) for row in integrator]
    return readout, alphas, fits


def test_tables_round_trip(tmp_path):
    readout, alphas, fits = tables()
    path = tmp_path / "tables.txt"
    accuracy.write_tables(path, readout, alphas, fits)
    back_readout, back_alphas, back_integrator = accuracy.read_tables(path)
    assert back_readout[3] == pytest.approx(readout[3])
    assert back_alphas[0][1][7] == pytest.approx(10.07)
    assert accuracy.alpha_at(back_alphas, 32.5, 0) == pytest.approx(10.25)
    assert back_integrator[1] == pytest.approx((105.0, 0.999, -0.3e-3, 2e-3))
    assert accuracy.integrator_at(back_integrator, 32.5) == pytest.approx((0.9985, -0.2e-3, 1.75e-3))
    assert accuracy.integrator_at(back_integrator, -50) == pytest.approx((0.998, -0.1e-3, 1.5e-3))


@pytest.mark.parametrize("name", ["model_tables_garbled.txt", "model_tables_short.txt", "model_tables_flat.txt",
                                  "absent.txt"])
def test_garbled_or_short_tables_fail(name):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_tables(CASES / name)


@pytest.mark.parametrize("section", ["integrator 1\n30 1 0\n", "integrator 1\n30 1 0 0 0\n", "integrator 0\n",
                                     "integrator 1\n30 1 x 0\n"])
def test_a_garbled_integrator_table_fails(tmp_path, section):
    path = tmp_path / "tables.txt"
    path.write_text((CASES / "model_tables_flat.txt").read_text() + section)
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_tables(path)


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


def test_worst_error_looks_first_where_the_bound_is_highest():
    # 2 C high at 105 C falling to nothing 20 C below: the converted temperatures beyond the grid of 1 C all lie
    # in the upper 20 C, where the error comes within a code of the worst
    converted = []

    def convert(temperatures):
        converted.extend(temperatures)
        return quantiser(0.5, lambda celsius: 2.0 * max(celsius - 85, 0) / 20)(temperatures)

    worst, where = accuracy.worst_error(convert, reading, step=1.0, tolerance=0.01)
    assert worst == pytest.approx(2.35, abs=0.02) and abs(where - 105) < 1
    assert all(celsius > 85 for celsius in converted[146:])
    assert len(converted) < 146 + 100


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
def linear_tables(bow=0.0, residue=0.0, gain=1.0):
    # alpha 10 and Vbe 0.7 V everywhere, dVbe chosen so that mu = (T + 280) / 700 + bow * ((T - 32.5) / 72.5)^2
    readout = []
    for celsius in range(-40, 106, 5):
        mu = (celsius + 280) / 700 + bow * ((celsius - 32.5) / 72.5) ** 2
        readout.append((float(celsius), 0.7, 0.7 * mu / (10 * (1 - mu))))
    return readout, [(30.0, [10.0] * 32)], [(30.0, gain, residue, 0.0)]


def test_fit_of_a_straight_density():
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(), 0.5)
    assert slope == pytest.approx(700, rel=2e-4)
    assert offset == pytest.approx(-280 - 0.5 * 700 / 1023, abs=0.05)
    assert trim_reading == pytest.approx(30, abs=0.05)
    assert worst < 0.02


@pytest.mark.parametrize("residue, gain, ratio", [(0.0035, 1.0, 0.5), (0.007, 2.0, 0.5), (0.00175, 1.0, 0.25)])
def test_fit_takes_the_integrator_residue(residue, gain, ratio):
    # With Vbe + alpha dVbe = 0.7 / (1 - mu), a residue that is 7 mV on Cv (3.5 mV over a gain of 1 and Cv/Cint
    # 0.5, and so on) moves mu to 0.99 mu + 0.01, so the line through the same temperatures has slope 700 / 0.99
    # and offset -280 - 7 / 0.99. A residue of the other sign moves it the other way.
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(residue=residue, gain=gain), ratio)
    assert slope == pytest.approx(700 / 0.99, rel=2e-4)
    assert offset == pytest.approx(-280 - 7 / 0.99 - 0.5 * slope / 1023, abs=0.05)
    assert worst < 0.02
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(residue=-residue, gain=gain), ratio)
    assert slope == pytest.approx(700 / 1.01, rel=2e-4)
    assert offset == pytest.approx(-280 + 7 / 1.01 - 0.5 * slope / 1023, abs=0.05)


def test_fit_follows_a_residue_that_moves_with_temperature():
    # dVbe is chosen so that the density with a residue r of 7 mV on Cv at -40 C, falling to -7 mV at 105 C, is
    # (T + 280) / 700: mu (0.7 + a) = a + r gives alpha dVbe a = (0.7 mu - r) / (1 - mu). The fit must come back
    # to slope 700 C, and with the residue's sign swapped it must not.
    def residue(celsius):
        return 0.007 - 0.014 * (celsius + 40) / 145

    readout = []
    for celsius in range(-40, 106, 5):
        mu = (celsius + 280) / 700
        readout.append((float(celsius), 0.7, (0.7 * mu - residue(celsius)) / (1 - mu) / 10))
    alphas = [(30.0, [10.0] * 32)]
    integrator = [(-40.0, 1.0, 0.0035, 0.0), (105.0, 1.0, -0.0035, 0.0)]
    slope, offset, trim_reading, worst = accuracy.fit_reading(readout, alphas, integrator, 0.5)
    assert slope == pytest.approx(700, rel=1e-3)
    assert offset == pytest.approx(-280 - 0.5 * 700 / 1023, abs=0.2)
    swapped = [(-40.0, 1.0, -0.0035, 0.0), (105.0, 1.0, 0.0035, 0.0)]
    assert accuracy.fit_reading(readout, alphas, swapped, 0.5)[0] < 650


def test_fit_halves_a_bow():
    # A parabola of height h over the range is met within h / 2 by the best line: 0.001 * 700 / 2 = 0.35 C.
    slope, offset, trim_reading, worst = accuracy.fit_reading(*linear_tables(bow=0.001), 0.5)
    assert worst == pytest.approx(0.35, abs=0.03)


# TRIM SCRIPT CALL
def test_the_trim_script_is_called_as_a_tester_would():
    assert 0 <= accuracy.run_trim(454, 16) <= 31
    with pytest.raises(accuracy.AccuracyError, match="refused"):
        accuracy.run_trim(100, 16)
