#!/usr/bin/env python3
"""Figures of a truncated conversion, from the waveforms that benches/conversion.sp writes."""

import math
import os
import sys
import tomllib

import numpy as np

COLUMNS = ["run", "done", "phi1", "phi2", "sel", "e1", "e8",
           "c9", "c8", "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "idd",
           "vintp", "vintn", "strobe", "bs", "rst_int"]


SAMPLE_LEAD = 20e-9

# The integrator's outputs are read 1 ns before the strobe crosses half supply, ahead of its kick, and bs
# 200 ns after it, when the SR latch has long settled (a decision takes under 20 ns at ss_cold).
STROBE_LEAD = 1e-9
DECISION_DELAY = 200e-9

# A decision is judged only where |vintp - vintn| at the strobe exceeds 5 mV. The conversion runs without
# mismatch, where the comparator's offset is under 0.1 mV at every corner (benches/comparator.sp); the rest
# covers what the inputs move between that instant and the latch's regeneration. Numerical flips of the latch,
# the failure this catches, have been seen with inputs of 8 to 180 mV.
DECISION_MARGIN_V = 5e-3

# Reading T = A * density + B, fixed once from the typical model and kept in
# trim/reading.toml, which the trim script and the datasheet share. B holds
# half a code of 1,023, because a count lies 0 to 1 code above 1023 * mu.
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "trim", "reading.toml"), "rb") as handle:
    READING = tomllib.load(handle)
READING_SLOPE_C = READING["slope_c"]
READING_OFFSET_C = READING["offset_c"]


class FigureError(Exception):
    pass


def read_waveforms(path, columns):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, its columns in the order given."""
    if not os.path.exists(path):
        raise FigureError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FigureError(f"{path}: {error}") from None
    if len(names) != len(columns) + 1 or data.shape[1] != len(names):
        raise FigureError(f"{path}: {data.shape[1]} columns under {len(names)} names, expected time and {len(columns)}")
    if data.shape[0] < 2:
        raise FigureError(f"{path}: {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FigureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(["time", *columns])}


def edges(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_over(time, signal, start, stop):
    """Time-weighted mean between two instants, since the simulator's steps are uneven."""
    if not start < stop:
        raise FigureError(f"empty window {start} to {stop}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def conversion_figures(waves, vdd, alpha, decisions):
    time = waves["time"]
    half = vdd / 2

    run_start = edges(time, waves["run"], half, True)
    done_rise = edges(time, waves["done"], half, True)
    if len(run_start) != 1:
        raise FigureError(f"run rose {len(run_start)} times, not once")
    if len(done_rise) != 1:
        raise FigureError(f"done rose {len(done_rise)} times, not once")
    start, stop = run_start[0], done_rise[0]
    if stop <= start:
        raise FigureError("done rose before run")

    # CODE AT DONE
    settle = stop + 0.1 * (stop - start) / (decisions + 1)
    bits = [np.interp(settle, time, waves[f"c{bit}"]) > half for bit in range(10)]
    code = sum(1 << bit for bit, high in enumerate(bits) if high)
    density = code / decisions

    # SAMPLED VBE AND DVBE
    # The phase-1 plate voltages are read just before phi1 falls. The falling
    # plate switches kick the emitters, and the charge is frozen before that.
    samples = edges(time, waves["phi1"], half, False) - SAMPLE_LEAD
    samples = samples[(samples > start) & (samples < stop)]
    if len(samples) < decisions // 2:
        raise FigureError(f"only {len(samples)} phase-1 samples inside the conversion")
    e1 = np.interp(samples, time, waves["e1"])
    e8 = np.interp(samples, time, waves["e8"])
    vbe = float(np.mean(e1))
    dvbe = float(np.mean(e1 - e8))
    if not (0.2 < vbe < 1.0 and 0.02 < dvbe < 0.1):
        raise FigureError(f"sampled Vbe {vbe} V and dVbe {dvbe} V are not a working readout pair")
    expected = alpha * dvbe / (vbe + alpha * dvbe)

    # SELECT CHANGES WHILE PHI2 IS CLOSED
    sel = waves["sel"]
    phi2 = waves["phi2"]
    changes = np.concatenate((edges(time, sel, half, True), edges(time, sel, half, False)))
    changes = changes[(changes > start) & (changes < stop)]
    # A select line that never moves would pass the count below, so the loop must have chosen both packets.
    if len(changes) < decisions // 4:
        raise FigureError(f"sel changed {len(changes)} times in {decisions} decisions; the loop did not select")
    inside = np.interp(changes, time, phi2) > half
    select_changes = int(np.count_nonzero(inside))

    idd = mean_over(time, np.abs(waves["idd"]), start, stop)

    # LOWEST INTEGRATOR OUTPUT
    inside_run = (time >= start) & (time <= stop)
    lowest = min(float(np.min(waves["vintp"][inside_run])), float(np.min(waves["vintn"][inside_run])))

    # DECISIONS AGAINST THE INTEGRATOR'S SIGN
    # bs = 1 must follow vintp > vintn. The reset cycle's strobe, with the SR latch held by rst_int, is left out.
    strobes = edges(time, waves["strobe"], half, True)
    strobes = strobes[(strobes > start) & (strobes < stop)]
    strobes = strobes[np.interp(strobes, time, waves["rst_int"]) < half]
    if len(strobes) != decisions:
        raise FigureError(f"{len(strobes)} strobes outside the reset cycle, expected {decisions}")
    difference = np.interp(strobes - STROBE_LEAD, time, waves["vintp"] - waves["vintn"])
    decided = np.interp(strobes + DECISION_DELAY, time, waves["bs"]) > half
    judged = np.abs(difference) > DECISION_MARGIN_V
    wrong = judged & (decided != (difference > 0))

    return {
        "code": code,
        "density": density,
        "density_expected": expected,
        "density_error": abs(density - expected),
        "reading_c": READING_SLOPE_C * density + READING_OFFSET_C,
        "vbe_v": vbe,
        "dvbe_mv": dvbe * 1e3,
        "select_changes_in_phi2": select_changes,
        "idd_active_ua": idd * 1e6,
        "lowest_output_v": lowest,
        "wrong_decisions": int(np.count_nonzero(wrong)),
        "judged_decisions": int(np.count_nonzero(judged)),
    }


def main(arguments):
    if len(arguments) != 4:
        raise FigureError("usage: conversion_figures.py WAVEFORMS VDD ALPHA DECISIONS")
    path, vdd, alpha, decisions = arguments[0], float(arguments[1]), float(arguments[2]), int(arguments[3])
    figures = conversion_figures(read_waveforms(path, COLUMNS), vdd, alpha, decisions)
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise FigureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FigureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
