#!/usr/bin/env python3
"""Reading shift between two supplies, from the differential integrator steps that benches/supply.sp writes."""

import sys

import numpy as np

from conversion_figures import READING_SLOPE_C, FigureError, edges, read_waveforms

COLUMNS = ["phi2", "rst_int", "vintp", "vintn", "iro1"]
SAMPLE_LEAD = 60e-9


def release(waves, vdd):
    """Instant at which rst_int falls and the integrator starts."""
    falls = edges(waves["time"], waves["rst_int"], vdd / 2, False)
    if len(falls) == 0:
        raise FigureError("rst_int never fell")
    return falls[0]


def phase_ends(waves, vdd):
    """Ends of phi2, from the one that closes the packet in which rst_int falls.

    The phase generator gives one phase at power-up in some runs, before run rises, so the phases are counted
    from the release of rst_int and not from the first edge."""
    ends = edges(waves["time"], waves["phi2"], vdd / 2, False)
    ends = ends[ends > release(waves, vdd)]
    if len(ends) < 5:
        raise FigureError(f"only {len(ends)} integrating phases")
    return ends


def packet_density(waves, vdd):
    """Density that the sampled packets would balance at: alpha packet over the sum of both packets."""
    time = waves["time"]
    ends = phase_ends(waves, vdd)
    # Read 60 ns before phi2 opens, which is before the strobe and before phi2e opens Cint, so
    # each difference holds exactly one cycle of charge, injection and kick included. The first
    # difference is the second packet, since rst_int falls inside the first.
    held = np.interp(ends - SAMPLE_LEAD, time, waves["vintp"] - waves["vintn"])
    steps = np.diff(held)
    up, down = steps[steps > 0], -steps[steps < 0]
    if len(up) < 2 or len(down) < 2:
        raise FigureError(f"{len(up)} rising and {len(down)} falling steps; bs did not alternate")
    if np.ptp(up) > 0.2 * np.mean(up) or np.ptp(down) > 0.2 * np.mean(down):
        raise FigureError("the steps of one kind differ by over 20 percent; the integrator is not linear here")
    return float(np.mean(up) / (np.mean(up) + np.mean(down)))


def readout_current(waves, vdd):
    """Mean current into QR1's emitter over whole cycles, from the same phases as the density."""
    time = waves["time"]
    ends = phase_ends(waves, vdd)
    start, stop = ends[0], ends[-1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    current = np.interp(grid, time, waves["iro1"])
    mean = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)) / (stop - start))
    if not mean > 0:
        raise FigureError(f"readout current {mean:.3g} A does not flow into the emitter")
    return mean


def output_floor(waves, vdd):
    """Lowest voltage of either output from the release of rst_int on, slewing included."""
    after = waves["time"] >= release(waves, vdd)
    return float(min(waves["vintp"][after].min(), waves["vintn"][after].min()))


def main(arguments):
    if len(arguments) != 2:
        raise FigureError("usage: supply_figures.py LOW_FILE HIGH_FILE")
    low_waves = read_waveforms(arguments[0], COLUMNS)
    high_waves = read_waveforms(arguments[1], COLUMNS)
    low = packet_density(low_waves, 1.62)
    high = packet_density(high_waves, 1.98)
    current_low = readout_current(low_waves, 1.62)
    current_high = readout_current(high_waves, 1.98)
    print(f"density_low = {low:.6g}")
    print(f"density_high = {high:.6g}")
    print(f"shift_c = {READING_SLOPE_C * abs(high - low):.6g}")
    print(f"iro1_low_ua = {1e6 * current_low:.6g}")
    print(f"iro1_high_ua = {1e6 * current_high:.6g}")
    print(f"iro1_change_pct = {100 * (current_high / current_low - 1):.6g}")
    print(f"output_min_low_v = {output_floor(low_waves, 1.62):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FigureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
