#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

import block_runs

ROOT = Path(__file__).resolve().parents[1]
FRONT_DECK = ROOT / "benches/accuracy_front.sp"
READOUT_DECK = ROOT / "benches/accuracy_readout.sp"
PACKET_DECK = ROOT / "benches/accuracy_packets.sp"
INTEGRATOR = ROOT / "spice/tdt_integrator.spice"
MODEL = ROOT / "build/model/accuracy_tb.vvp"
MODEL_SOURCES = [ROOT / "rtl/tdt_ctrl.sv", ROOT / "model/tdt_analog_model.sv", ROOT / "benches/accuracy_tb.sv"]
TRIM_SCRIPT = ROOT / "trim/tdt_trim.py"
READING_FILE = ROOT / "trim/reading.toml"

BOLTZMANN_OVER_Q = 8.617333262e-5
DECISIONS = 1023
TRIM_CODES = 32
UNTRIMMED = 16
TRIM_TEMPERATURE_C = 30.0
RANGE_C = (-40.0, 105.0)
GRID_STEP_C = 1.0
READOUT_SPACING_C = 29.0
READOUT_TABLE_STEP_C = 2.5
READOUT_FIT_LIMIT_V = 50e-6
TOLERANCE_C = 0.01
AC_FREQUENCY = 1e4
AC_CURRENT = 1e-6
MEASURED_CODES = (0, 1, 2, 4, 8, 16)
PACKET_RUNS = {-40.0: 6, 105.0: 5}   # temperature and cycles after the reset of each packet run
DECISION_MARGIN_V = 0.01
COMMON_LIMIT_V = 0.15   # a common-mode loop that has let go, not the CMFB's accuracy
FIT_TOLERANCE_V = 200e-6

FIELDS = {"readout": 4, "alphacap": 9, "cv": 2, "transient": 4, "cint": 2, "packet": 14}


class AccuracyError(Exception):
    pass


# SPICE RESULTS
def parse_spice(text):
    """The tagged lines that the readout and packet decks echo, from their two logs read as one. Any ngspice
    error or failed measure voids the run."""
    try:
        results = block_runs.parse_spice(text, tuple(FIELDS), FIELDS)
    except block_runs.BlockRunError as error:
        raise AccuracyError(str(error)) from None
    return results


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def check_running(celsius, vbe, dvbe):
    """A core in its zero-current state leaves Vbe far below its trend and dVbe off kT/q ln 8."""
    ratio = dvbe / (thermal_voltage(celsius) * math.log(8))
    if not 0.9 < ratio < 1.1:
        raise AccuracyError(f"core off at {celsius:g} C: dVbe {dvbe * 1e3:.2f} mV is {ratio:.3f} of kT/q ln 8")
    expected = 0.71 - 1.75e-3 * (celsius - 30)
    if abs(vbe - expected) > 0.1:
        raise AccuracyError(f"core off at {celsius:g} C: Vbe {vbe:.4f} V, its trend gives {expected:.3f} V")


def readout_table(rows):
    """Vbe and dVbe of the readout pair, checked point by point and step by step."""
    table = sorted((row[0], row[1], row[2]) for row in rows)
    temperatures = [row[0] for row in table]
    if len(set(temperatures)) != len(temperatures):
        raise AccuracyError("a readout temperature is repeated")
    if temperatures[0] > RANGE_C[0] or temperatures[-1] < RANGE_C[1]:
        raise AccuracyError(f"readout points span {temperatures[0]:g} to {temperatures[-1]:g} C, not the range")
    for celsius, vbe, dvbe in table:
        check_running(celsius, vbe, dvbe)
    for (low, vbe_low, _), (high, vbe_high, _) in zip(table, table[1:]):
        if high - low > READOUT_SPACING_C + 1e-9:
            raise AccuracyError(f"readout points {low:g} and {high:g} C are more than {READOUT_SPACING_C:g} C apart")
        slope = (vbe_high - vbe_low) / (high - low)
        if not -3e-3 < slope < -1e-3:
            raise AccuracyError(f"core off near {high:g} C: Vbe moves {slope * 1e3:.2f} mV/C from {low:g} C")
    return table


def readout_curve(table, step=READOUT_TABLE_STEP_C, limit=READOUT_FIT_LIMIT_V):
    """Vbe and dVbe every step over the range from cubics fitted to the sweep's points, and the largest distance
    of a point from its cubic. A point off by more than the limit has landed in another state than its
    neighbours."""
    if len(table) < 5:
        raise AccuracyError(f"{len(table)} readout points can't check a cubic")
    centre, half = (RANGE_C[0] + RANGE_C[1]) / 2, (RANGE_C[1] - RANGE_C[0]) / 2
    scaled = numpy.array([(celsius - centre) / half for celsius, _, _ in table])
    fits = []
    worst = 0.0
    for column, name in ((1, "Vbe"), (2, "dVbe")):
        values = numpy.array([row[column] for row in table])
        fit = numpy.polyfit(scaled, values, 3)
        misses = numpy.abs(values - numpy.polyval(fit, scaled))
        if misses.max() > limit:
            where = table[int(misses.argmax())][0]
            raise AccuracyError(f"{name} at {where:g} C lies {misses.max() * 1e6:.0f} uV off the cubic of the "
                                f"other readout points")
        worst = max(worst, float(misses.max()))
        fits.append(fit)
    count = round((RANGE_C[1] - RANGE_C[0]) / step)
    temperatures = [RANGE_C[0] + (RANGE_C[1] - RANGE_C[0]) * index / count for index in range(count + 1)]
    curve = [(celsius, float(numpy.polyval(fits[0], (celsius - centre) / half)),
              float(numpy.polyval(fits[1], (celsius - centre) / half))) for celsius in temperatures]
    return curve, worst


def readout_at(table, celsius):
    for (low, vbe_low, dvbe_low), (high, vbe_high, dvbe_high) in zip(table, table[1:]):
        if low <= celsius <= high:
            weight = (celsius - low) / (high - low)
            return vbe_low + weight * (vbe_high - vbe_low), dvbe_low + weight * (dvbe_high - dvbe_low)
    raise AccuracyError(f"{celsius:g} C is outside the readout table")


# CAPACITANCES
def couplings(row):
    """Capacitances from each half's summing node to the QR1 and QR8 emitters, from one AC run that drives the
    two emitters in quadrature: (P to QR1, P to QR8, N to QR1, N to QR8)."""
    code, p_re, p_im, n_re, n_im, e1_re, e1_im, e8_re, e8_im = row
    omega = 2 * math.pi * AC_FREQUENCY
    e1 = complex(e1_re, e1_im)
    e8 = complex(e8_re, e8_im)
    for name, emitter in (("QR1", e1), ("QR8", e8)):
        if abs(emitter) == 0:
            raise AccuracyError(f"no AC on the {name} emitter at trim code {code:g}")
        # the emitter's own small-signal resistance, kT/q over its current, tells a core that is off
        bias = thermal_voltage(TRIM_TEMPERATURE_C) * AC_CURRENT / abs(emitter)
        if not 1e-6 < bias < 20e-6:
            raise AccuracyError(f"core off in the capacitance run at trim code {code:g}: {name} carries "
                                f"{bias * 1e6:.3g} uA")
    determinant = e1.real * e8.imag - e1.imag * e8.real
    if abs(determinant) < 0.5 * abs(e1) * abs(e8):
        raise AccuracyError(f"the emitters did not swing in quadrature at trim code {code:g}")
    found = []
    for current in (complex(p_re, p_im), complex(n_re, n_im)):
        charge = current / (1j * omega)
        found.append((charge.real * e8.imag - charge.imag * e8.real) / determinant)
        found.append((e1.real * charge.imag - e1.imag * charge.real) / determinant)
    return tuple(found)


def trim_table(measured, half):
    """alpha*Cv of one half at every trim code from code 0 and one code for each bit, each bit adding the
    difference of its own code from code 0. The units of every bit are repeated 7.2 fF caps, so each bit must
    come out twice the one below it."""
    for code, capacitance in measured.items():
        if capacitance <= 0:
            raise AccuracyError(f"alpha*Cv of the {half} half at trim code {code} comes out {capacitance:.4g} F")
    units = [measured[1 << bit] - measured[0] for bit in range(5)]
    if units[0] <= 0:
        raise AccuracyError(f"trim bit 0 of the {half} half adds {units[0]:.4g} F")
    for bit in range(1, 5):
        if not 0.9 < units[bit] / (units[0] * (1 << bit)) < 1.1:
            raise AccuracyError(f"trim bit {bit} of the {half} half adds {units[bit]:.4g} F against "
                                f"{units[0]:.4g} F for bit 0")
    return [measured[0] + sum(units[bit] for bit in range(5) if code >> bit & 1) for code in range(TRIM_CODES)]


def alpha_capacitances(rows, cv):
    """alpha*Cv of the P and N halves at every trim code, from the AC current that the driven emitters push
    through each half's top plates. In phase 1 the P half's alpha*Cv hangs on QR1 and nothing of it on QR8,
    and the N half holds its Cv on QR1 and its alpha*Cv on QR8. cv is Cv of both halves, read from their
    devices, which the N half's coupling to QR1 must match."""
    cv_p, cv_n = cv
    measured_p = {}
    measured_n = {}
    for row in rows:
        code = int(row[0])
        p_qr1, p_qr8, n_qr1, n_qr8 = couplings(row)
        if abs(p_qr8) > 0.01 * p_qr1:
            raise AccuracyError(f"the P half couples {p_qr8:.4g} F to QR8 in phase 1 at trim code {code}")
        if abs(n_qr1 - cv_n) > 0.02 * cv_n:
            raise AccuracyError(f"the N half couples {n_qr1:.4g} F to QR1 in phase 1 at trim code {code}, "
                                f"not its Cv of {cv_n:.4g} F")
        measured_p[code] = p_qr1
        measured_n[code] = n_qr8
    if sorted(measured_p) != sorted(MEASURED_CODES) or len(rows) != len(MEASURED_CODES):
        raise AccuracyError(f"alpha*Cv measured at codes {[int(row[0]) for row in rows]}, not {list(MEASURED_CODES)}")
    return trim_table(measured_p, "P"), trim_table(measured_n, "N")


def read_cv(results):
    if len(results["cv"]) != 1:
        raise AccuracyError("ngspice printed Cv more than once")
    cv = tuple(results["cv"][0])
    for half, capacitance in zip("PN", cv):
        if not 0.1e-12 < capacitance < 1e-12:
            raise AccuracyError(f"Cv of the {half} half reads {capacitance:.4g} F")
    return cv


def read_cint(results):
    if len(results["cint"]) != 1:
        raise AccuracyError("ngspice printed Cint more than once")
    cint = tuple(results["cint"][0])
    for side, capacitance in zip("PN", cint):
        if not 0.2e-12 < capacitance < 5e-12:
            raise AccuracyError(f"Cint of the {side} side reads {capacitance:.4g} F")
    return sum(cint) / 2


# PACKETS
@dataclass
class Packet:
    cycle: int
    takes_cv: bool
    decision: bool      # bs after the strobe that ends the cycle
    difference: float   # vintp - vintn at that strobe
    common: float       # common mode of vintp and vintn against vcm there
    swings: tuple       # start - stop of the P half's alpha*Cv and Cv plates, then of the N half's


def packet_from_row(row, high):
    """A packet from a row of the deck's packet line after its temperature."""
    for name, level in (("sel", row[1]), ("bs", row[2])):
        if 0.1 * high < level < 0.9 * high:
            raise AccuracyError(f"{name} is {level:.3f} V at cycle {row[0]:g}")
    return Packet(int(row[0]), row[1] > high / 2, row[2] > high / 2, row[3], row[4],
                  tuple(row[index] - row[index + 1] for index in range(5, 13, 2)))


def read_packets(celsius, rows, vbe, dvbe, high, count):
    """The count packets of one temperature in the order of their cycles, each checked against the loop that chose it.
    Cycle 1 follows the reset and takes alpha*Cv, every later cycle takes the packet that the decision before it
    selects, and every decision is the sign of vintp - vintn where that is clear. A Cv packet takes the P half's
    Cv from vss to QR1 and the N half's from QR1 to vss, an alpha*Cv packet the P half's alpha*Cv from QR1 to
    QR8 and the N half's from QR8 to QR1, and the other caps hold."""
    packets = sorted((packet_from_row(row, high) for row in rows), key=lambda packet: packet.cycle)
    cycles = [packet.cycle for packet in packets]
    if cycles != list(range(1, count + 1)):
        raise AccuracyError(f"the packet run at {celsius:g} C printed cycles {cycles}, not 1 to {count}")
    chosen = False
    for packet in packets:
        kind = "cv" if chosen else "alpha"
        alpha_p, cv_p, alpha_n, cv_n = packet.swings
        moved = (f"the plates moved {alpha_p * 1e3:.3f}, {cv_p * 1e3:.3f}, {alpha_n * 1e3:.3f} and "
                 f"{cv_n * 1e3:.3f} mV")
        if packet.takes_cv != chosen:
            raise AccuracyError(f"cycle {packet.cycle} at {celsius:g} C should select {kind}, but sel is "
                                f"{int(packet.takes_cv)}")
        if abs(packet.difference) > DECISION_MARGIN_V and packet.decision != (packet.difference > 0):
            raise AccuracyError(f"the comparator decided {int(packet.decision)} at cycle {packet.cycle} at "
                                f"{celsius:g} C with vintp - vintn at {packet.difference * 1e3:.2f} mV")
        chosen = packet.decision
        if kind == "cv":
            taken = 0.9 < -cv_p / vbe < 1.1 and 0.9 < cv_n / vbe < 1.1
            held = max(abs(alpha_p), abs(alpha_n)) < 0.1 * dvbe
        else:
            taken = 0.8 < alpha_p / dvbe < 1.2 and 0.8 < -alpha_n / dvbe < 1.2
            held = max(abs(cv_p), abs(cv_n)) < 0.01 * vbe
        if not (taken and held):
            raise AccuracyError(f"cycle {packet.cycle} at {celsius:g} C selected {kind}, but {moved}")
        if abs(packet.common) > COMMON_LIMIT_V:
            raise AccuracyError(f"vintp and vintn sit {packet.common * 1e3:.1f} mV off vcm at cycle {packet.cycle} "
                                f"at {celsius:g} C")
    return packets


def differential_charge(packet, capacitances):
    """Charge of one packet onto Cint, the P half's less the N half's, with (alpha*Cv of P, Cv of P, alpha*Cv of
    N, Cv of N). The swing of every plate counts, so the settling of the selected caps and the drift of the held
    ones both do."""
    alpha_p, cv_p, alpha_n, cv_n = packet.swings
    return (capacitances[0] * alpha_p + capacitances[1] * cv_p
            - capacitances[2] * alpha_n - capacitances[3] * cv_n)


def effective_alpha(celsius, vbe, dvbe, packets, alphas_p, alphas_n, cv):
    """alpha at every trim code, as (charge of the alpha*Cv packets / dVbe) / (charge of the Cv packets / Vbe).
    Cycle 1 follows the reset and is left out."""
    used = [packet for packet in packets if packet.cycle >= 2]
    alpha_packets = [packet for packet in used if not packet.takes_cv]
    cv_packets = [packet for packet in used if packet.takes_cv]
    if not alpha_packets or not cv_packets:
        raise AccuracyError(f"the packets at {celsius:g} C hold {len(alpha_packets)} alpha*Cv and {len(cv_packets)} "
                            "Cv packets after the first cycle; both are needed")
    row = []
    for alpha_p, alpha_n in zip(alphas_p, alphas_n):
        capacitances = (alpha_p, cv[0], alpha_n, cv[1])
        alpha_charge = sum(differential_charge(packet, capacitances) for packet in alpha_packets) / len(alpha_packets)
        cv_charge = -sum(differential_charge(packet, capacitances) for packet in cv_packets) / len(cv_packets)
        row.append((alpha_charge / dvbe) / (cv_charge / vbe))
    return row


# INTEGRATOR
def integrator_fit(celsius, packets, capacitances, cint, tolerance=FIT_TOLERANCE_V):
    """Gain, residue and reset level of the integrator, in the terms of the model.

    With x = vintp - vintn at each decision and u the packet's differential charge over Cint, each step of x is
    gain * u + memory * (u of the cycle before) + residue. The steps of cycles 2 on are fitted by least squares,
    and the steps beyond the three unknowns must agree with the fit within the tolerance. Over a conversion the
    previous packets add up to the packets themselves but for the first and the last, so the model takes
    gain + memory as its gain. The OTA's leak, a share of x lost in every step, is left in the residue: the
    steps sample the states of the loop at their own temperature, whose mean the leak acts on. The reset level is
    the x from which cycle 1 would step, the reset cycle's packet being alpha*Cv as cycle 1's."""
    units = [differential_charge(packet, capacitances) / cint for packet in packets]
    design = numpy.array([(units[index], units[index - 1], 1.0) for index in range(1, len(packets))])
    steps = numpy.array([packets[index].difference - packets[index - 1].difference
                         for index in range(1, len(packets))])
    if len(steps) < 4 or numpy.linalg.matrix_rank(design / numpy.abs(design).max(axis=0)) < 3:
        raise AccuracyError(f"the {len(steps)} steps of the packet run at {celsius:g} C do not separate the "
                            "integrator's gain, memory and residue with a step to spare")
    (gain, memory, residue), *_ = numpy.linalg.lstsq(design, steps, rcond=None)
    misfit = float(numpy.abs(steps - design @ (gain, memory, residue)).max())
    if not 0.9 < gain + memory < 1.1 or abs(memory) > 0.01:
        raise AccuracyError(f"the integrator at {celsius:g} C has gain {gain:.4f} and memory {memory:.2e}")
    if misfit > tolerance:
        raise AccuracyError(f"the integrator's steps at {celsius:g} C miss the fit by {misfit * 1e6:.1f} uV, "
                            f"more than {tolerance * 1e6:.0f} uV")
    reset = packets[0].difference - (gain + memory) * units[0] - residue
    return {"gain": float(gain + memory), "memory": float(memory), "residue": float(residue), "reset": float(reset),
            "misfit": misfit}


def channel_tables(results, readout, alphas_p, alphas_n, cv, cint):
    """alpha at every trim code and the integrator's figures at each packet temperature, each run checked to
    start from the core state of the readout sweep."""
    starts = {celsius: (e1, e8) for celsius, e1, e8, _ in results["transient"]}
    if len(starts) != len(results["transient"]):
        raise AccuracyError("a packet temperature is repeated")
    if sorted(starts) != sorted(PACKET_RUNS):
        raise AccuracyError(f"packet runs at {sorted(starts)} C, not at {sorted(PACKET_RUNS)} C")
    high = float(environment("SIGNOFF_VDD"))
    alphas = []
    integrator = []
    for celsius in sorted(starts):
        e1, e8 = starts[celsius]
        check_running(celsius, e1, e1 - e8)
        vbe, dvbe = readout_at(readout, celsius)
        if abs(e1 - vbe) > 1e-3 or abs((e1 - e8) - dvbe) > 1e-4:
            raise AccuracyError(f"the packet run at {celsius:g} C starts from another core state than the "
                                f"readout sweep: Vbe {e1:.5f} against {vbe:.5f} V")
        packets = read_packets(celsius, [row[1:] for row in results["packet"] if row[0] == celsius],
                               e1, e1 - e8, high, PACKET_RUNS[celsius])
        alphas.append((celsius, effective_alpha(celsius, e1, e1 - e8, packets, alphas_p, alphas_n, cv)))
        fit = integrator_fit(celsius, packets, (alphas_p[UNTRIMMED], cv[0], alphas_n[UNTRIMMED], cv[1]), cint)
        fit["common"] = max((packet.common for packet in packets), key=abs)
        integrator.append((celsius, fit))
    return alphas, integrator


def write_tables(path, readout, alphas, integrator):
    with open(path, "w") as handle:
        handle.write(f"readout {len(readout)}\n")
        for celsius, vbe, dvbe in readout:
            handle.write(f"{celsius:.4f} {vbe:.9g} {dvbe:.9g}\n")
        handle.write(f"alpha {len(alphas)}\n")
        for celsius, row in alphas:
            handle.write(f"{celsius:.4f} " + " ".join(f"{alpha:.9g}" for alpha in row) + "\n")
        handle.write(f"integrator {len(integrator)}\n")
        for celsius, fit in integrator:
            handle.write(f"{celsius:.4f} {fit['gain']:.9g} {fit['residue']:.9g} {fit['reset']:.9g}\n")


# MODEL
class Model:
    """Conversions of the real-number model with tdt_ctrl in Icarus Verilog, a batch of jobs a run."""

    def __init__(self, tables, directory, plusargs=(), binary=MODEL):
        if not binary.exists():
            raise AccuracyError(f"{binary.relative_to(ROOT)} is missing; run make all")
        built = binary.stat().st_mtime
        for source in MODEL_SOURCES:
            if source.stat().st_mtime > built:
                raise AccuracyError(f"{binary.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; run make all")
        self.binary = binary
        self.tables = tables
        self.plusargs = list(plusargs)
        self.jobs = Path(directory) / "accuracy_jobs.txt"
        self.seconds = 0.0
        self.conversions = 0
        self.done = {}

    def convert(self, temperatures, trim):
        """Codes at the temperatures and trim code, each converted once in the life of the model."""
        jobs = sorted({(round(celsius, 6), trim) for celsius in temperatures} - set(self.done))
        if jobs:
            self.done.update(zip(jobs, self.run(jobs)))
        return [self.done[(round(celsius, 6), trim)] for celsius in temperatures]

    def run(self, jobs):
        started = time.monotonic()
        with open(self.jobs, "w") as handle:
            for celsius, trim in jobs:
                handle.write(f"{celsius:.6f} {trim}\n")
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+tables={self.tables}", f"+jobs={self.jobs}",
                                 *self.plusargs], capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or "conversions =" not in result.stdout:
            raise AccuracyError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
        found = re.findall(r"^conversion (\S+) (\d+) (\d+)$", result.stdout, re.M)
        if len(found) != len(jobs):
            raise AccuracyError(f"the model converted {len(found)} of {len(jobs)} jobs")
        for (celsius, trim), (echoed, echoed_trim, _) in zip(jobs, found):
            if abs(float(echoed) - celsius) > 1e-4 or int(echoed_trim) != trim:
                raise AccuracyError(f"the model answered {echoed} C at trim {echoed_trim} to a job of {celsius:g} C "
                                    f"at trim {trim}")
        codes = [int(code) for _, _, code in found]
        self.seconds += time.monotonic() - started
        self.conversions += len(codes)
        return codes


def load_reading():
    with open(READING_FILE, "rb") as handle:
        reading = tomllib.load(handle)
    return lambda code: reading["slope_c"] * code / DECISIONS + reading["offset_c"]


def worst_error(convert, reading, low=RANGE_C[0], high=RANGE_C[1], step=GRID_STEP_C, tolerance=TOLERANCE_C,
                codes=None):
    """Worst |reading - T| over the range, found on a grid and refined where a code changes.

    Inside an interval whose end codes are a and b, no reading is below reading(a) or above reading(b), since
    the code rises with temperature. That bounds the error between samples, and intervals are halved until no
    bound exceeds the worst sampled error by more than the tolerance. Each round halves only the intervals in
    the upper half of the bounds still open, so the worst sampled error rises before the lower ones are looked
    at, and most of those then need no conversion. The bound is returned, and the codes of every temperature
    converted are left in codes when a dictionary is given."""
    count = round((high - low) / step)
    grid = [low + (high - low) * index / count for index in range(count + 1)]
    codes = {} if codes is None else codes
    codes.update(zip(grid, convert(grid)))
    while True:
        ordered = sorted(codes)
        for first, second in zip(ordered, ordered[1:]):
            if codes[second] < codes[first]:
                raise AccuracyError(f"the code falls from {codes[first]} at {first:.3f} C to {codes[second]} "
                                    f"at {second:.3f} C")
        sampled = max(abs(reading(codes[celsius]) - celsius) for celsius in ordered)
        bounds = [(max(abs(reading(codes[second]) - first), abs(reading(codes[first]) - second)), first, second)
                  for first, second in zip(ordered, ordered[1:])]
        open_bounds = [(bound, first, second) for bound, first, second in bounds
                       if bound > sampled + tolerance and second - first > tolerance / 4]
        if not open_bounds:
            worst = max(bounds)
            return worst[0], (worst[1] + worst[2]) / 2
        cut = (sampled + tolerance + max(open_bounds)[0]) / 2
        split = [(first + second) / 2 for bound, first, second in open_bounds if bound >= cut]
        codes.update(zip(split, convert(split)))


def run_trim(code, used):
    """The production trim script, as a tester calls it."""
    result = subprocess.run([sys.executable, str(TRIM_SCRIPT), str(code), str(used)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AccuracyError(f"the trim script refused code {code} at trim {used}: {result.stderr.strip()}")
    text = result.stdout.strip()
    if not text.isdigit() or not 0 <= int(text) < TRIM_CODES:
        raise AccuracyError(f"the trim script answered {text!r}")
    return int(text)


# READING CONSTANTS
def fit_reading(readout, alphas, integrator, cv_over_cint, trim=UNTRIMMED):
    """Reading constants from the continuous density of a typical part's tables.

    The line T = slope * mu + offset has the least worst error over the range. The trim aims at the reading that
    this part gives at 30 C, so a trimmed part keeps the line centred on its curvature. The offset returned holds
    half a code. The integrator's residue per cycle, over its gain and Cv/Cint, is a charge in volts on Cv as
    the packets are, and the loop balances it like a packet."""
    def density(celsius):
        vbe, dvbe = readout_at(readout, celsius)
        alpha = alpha_at(alphas, celsius, trim)
        gain, residue, _ = integrator_at(integrator, celsius)
        return (alpha * dvbe + residue / (gain * cv_over_cint)) / (vbe + alpha * dvbe)

    temperatures = [RANGE_C[0] + 0.25 * index for index in range(round((RANGE_C[1] - RANGE_C[0]) / 0.25) + 1)]
    densities = [density(celsius) for celsius in temperatures]

    def spread(slope):
        residuals = [slope * mu - celsius for celsius, mu in zip(temperatures, densities)]
        return max(residuals), min(residuals)

    def width(slope):
        top, bottom = spread(slope)
        return top - bottom

    low, high = 300.0, 1500.0
    for _ in range(200):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if width(first) < width(second):
            high = second
        else:
            low = first
    slope = (low + high) / 2
    top, bottom = spread(slope)
    offset = -(top + bottom) / 2
    trim_reading = slope * density(TRIM_TEMPERATURE_C) + offset
    return slope, offset - 0.5 * slope / DECISIONS, trim_reading, (top - bottom) / 2


def interpolate(rows, celsius):
    """Linear between rows of (celsius, value), held flat beyond the outer rows, as the model does."""
    if celsius <= rows[0][0]:
        return rows[0][1]
    for (low, value_low), (high, value_high) in zip(rows, rows[1:]):
        if celsius <= high:
            return value_low + (celsius - low) / (high - low) * (value_high - value_low)
    return rows[-1][1]


def alpha_at(alphas, celsius, trim):
    return interpolate([(row_celsius, row[trim]) for row_celsius, row in alphas], celsius)


def integrator_at(integrator, celsius):
    """Gain, residue and reset level at a temperature, from rows of (celsius, gain, residue, reset)."""
    return tuple(interpolate([(row[0], row[column]) for row in integrator], celsius) for column in (1, 2, 3))


def read_tables(path):
    """The model's tables as write_tables leaves them, the integrator's rows as (celsius, gain, residue, reset)."""
    try:
        words = Path(path).read_text().split()
        position = 0

        def section(label, width):
            nonlocal position
            if words[position] != label:
                raise ValueError(f"no {label} table")
            count = int(words[position + 1])
            if count < 1:
                raise ValueError(f"an empty {label} table")
            position += 2
            rows = [[float(word) for word in words[position + width * row: position + width * (row + 1)]]
                    for row in range(count)]
            position += width * count
            if any(len(row) != width for row in rows):
                raise ValueError(f"rows of the {label} table are short")
            return rows

        readout = [tuple(row) for row in section("readout", 3)]
        alphas = [(row[0], row[1:]) for row in section("alpha", TRIM_CODES + 1)]
        integrator = [tuple(row) for row in section("integrator", 4)]
        if position != len(words):
            raise ValueError("words after the integrator table")
    except (OSError, ValueError, IndexError) as error:
        raise AccuracyError(f"{path}: {error}") from None
    return readout, alphas, integrator


# BENCH
def write_deck(directory, header, netlist, name, deck, integrator=False):
    """One of the two decks of a sample: the kit's header and the cells, then the shared front part, then the
    deck's own part. Both include the same front part first, so its devices draw the same mismatch in both."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    path = Path(directory) / f"{name}.sp"
    path.write_text(f"tokdietherm accuracy {name}, {corner} sample {seed}\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    + (f".include {INTEGRATOR}\n" if integrator else "")
                    + f".include {FRONT_DECK}\n"
                    f".include {deck}\n"
                    ".end\n")
    return path


def run_spice(deck, directory):
    log = Path(deck).with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise AccuracyError(f"ngspice exited with {result.returncode}; see {log}")
    return text


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise AccuracyError(f"${name} is not set; the bench runs under signoff")
    return value


@dataclass
class Characterisation:
    results: dict
    readout: list
    readout_fit: float
    alphas: list
    integrator: list
    cv_over_cint: float
    tables: Path
    comparator: dict
    plusargs: list
    spice_seconds: float


def characterise(directory, header, netlist):
    """Tables and parameters of the model from the transistor runs of this corner and sample."""
    started = time.monotonic()
    readout_log = run_spice(write_deck(directory, header, netlist, "accuracy_readout", READOUT_DECK), directory)
    packet_log = run_spice(write_deck(directory, header, netlist, "accuracy_packets", PACKET_DECK, integrator=True),
                           directory)
    results = parse_spice(readout_log + packet_log)
    readout, readout_fit = readout_curve(readout_table(results["readout"]))
    cv = read_cv(results)
    alphas_p, alphas_n = alpha_capacitances(results["alphacap"], cv)
    cint = read_cint(results)
    alphas, integrator = channel_tables(results, readout, alphas_p, alphas_n, cv, cint)
    tables = Path(directory) / "accuracy_tables.txt"
    write_tables(tables, readout, alphas, integrator)
    spice_seconds = time.monotonic() - started

    cv_over_cint = sum(cv) / cint
    comparator = block_runs.run(directory, header, netlist, float(environment("SIGNOFF_VDD")))
    plusargs = block_runs.plusargs(cv_over_cint, comparator["offset"])
    (Path(directory) / "model_plusargs.txt").write_text("\n".join(plusargs) + "\n")
    return Characterisation(results, readout, readout_fit, alphas, integrator, cv_over_cint, tables, comparator,
                            plusargs, spice_seconds)


def channel_figures(channel):
    """The integrator's figures at each end of the range and the comparator's offset, as the benches print them."""
    figures = {"readout_fit_uv": channel.readout_fit * 1e6, "cv_over_cint": channel.cv_over_cint}
    for celsius, fit in channel.integrator:
        at = f"{'m' if celsius < 0 else ''}{abs(celsius):g}c"
        figures[f"integrator_gain_{at}"] = fit["gain"]
        figures[f"integrator_memory_{at}"] = fit["memory"]
        figures[f"integrator_residue_{at}_mv"] = fit["residue"] * 1e3
        figures[f"integrator_reset_{at}_mv"] = fit["reset"] * 1e3
        figures[f"integrator_misfit_{at}_uv"] = fit["misfit"] * 1e6
        figures[f"common_error_{at}_mv"] = fit["common"] * 1e3
    figures["comparator_offset_mv"] = channel.comparator["offset"] * 1e3
    figures["block_s"] = channel.comparator["seconds"]
    return figures


def write_sweep(path, codes, reading):
    """Trimmed reading minus temperature at every converted temperature, for the datasheet's plot."""
    lines = ["# celsius error_c (trimmed reading - T, model)"]
    lines += [f"{celsius:.4f} {reading(codes[celsius]) - celsius:.4f}" for celsius in sorted(codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    if arguments[:1] == ["--fit"]:
        if len(arguments) != 3:
            raise AccuracyError("usage: accuracy.py --fit TABLES PLUSARGS")
        readout, alphas, integrator = read_tables(arguments[1])
        cv_over_cint = block_runs.cv_over_cint(block_runs.read_plusargs(arguments[2]))
        slope, offset, trim_reading, worst = fit_reading(readout, alphas, integrator, cv_over_cint)
        print(f"slope_c = {slope:.2f}")
        print(f"offset_c = {offset:.4f}")
        print(f"trim_reading_c = {trim_reading:.3f}")
        print(f"fit_worst_c = {worst:.3f}")
        return
    if arguments:
        raise AccuracyError("usage: accuracy.py (under signoff), or accuracy.py --fit TABLES PLUSARGS")

    directory = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    started = time.monotonic()
    channel = characterise(directory, header, netlist)
    results, readout, alphas = channel.results, channel.readout, channel.alphas

    model = Model(channel.tables, directory, channel.plusargs)
    reading = load_reading()
    untrimmed, untrimmed_at = worst_error(lambda temperatures: model.convert(temperatures, UNTRIMMED), reading)
    code = model.convert([TRIM_TEMPERATURE_C], UNTRIMMED)[0]
    trim = run_trim(code, UNTRIMMED)
    trimmed_codes = {}
    trimmed, trimmed_at = worst_error(lambda temperatures: model.convert(temperatures, trim), reading,
                                      codes=trimmed_codes)
    write_sweep(Path(directory) / "accuracy_sweep.txt", trimmed_codes, reading)

    vbe, dvbe = readout_at(readout, TRIM_TEMPERATURE_C)
    figures = {
        "error_trimmed_c": trimmed,
        "error_untrimmed_c": untrimmed,
        "worst_trimmed_at_c": trimmed_at,
        "worst_untrimmed_at_c": untrimmed_at,
        "code_30c": code,
        "trim": trim,
        "alpha_16_30c": alpha_at(alphas, TRIM_TEMPERATURE_C, UNTRIMMED),
        "vbe_30c_v": vbe,
        "dvbe_30c_mv": dvbe * 1e3,
        "woken_points": sum(row[3] > 0 for row in results["readout"] + results["transient"]),
        **channel_figures(channel),
        "conversions": model.conversions,
        "spice_s": channel.spice_seconds,
        "model_s": model.seconds,
        "run_s": time.monotonic() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (AccuracyError, block_runs.BlockRunError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
