"""Output 1 dB compression point from a set of amplitude steps."""

import math
import sys

import numpy as np

from record import MeasurementError
from spectrum import db
from tones import gain, receive_gain

LOAD_OHM = 100
SOURCE_OHM = 100


def probe_at_minimum(record, probes, f_bb, periods):
    """Probe columns at the instant the first one is lowest in the window."""
    stop = record.time[-1]
    inside = record.time >= stop - periods / f_bb
    for name in probes:
        if name not in record.columns:
            raise MeasurementError(f"{record.path}: no column {name!r}")
    lowest = np.flatnonzero(inside)[np.argmin(record.columns[probes[0]][inside])]
    return np.array([record.columns[name][lowest] for name in probes])


def mean_difference(record, high, low, f_bb, periods):
    """Time average of column high less column low over the last periods."""
    for name in (high, low):
        if name not in record.columns:
            raise MeasurementError(f"{record.path}: no column {name!r}")
    stop = record.time[-1]
    start = stop - periods / f_bb
    record.require(start, stop)
    inside = record.time >= start
    time = record.time[inside]
    difference = record.columns[high][inside] - record.columns[low][inside]
    return np.trapezoid(difference, time) / (time[-1] - time[0])


def compression(steps, f_lo, f_bb, periods, probes=(), headroom=None, receive=False):
    """steps holds (input amplitude in V, record), in any order.

    With receive, the steps are the receive source's open-circuit amplitude, the gain
    is the receive gain, and the point is given as the source's available power.

    probes name record columns that are reported at the 1 dB point, read where the
    first of them is lowest, for example a device's Vds and its Vdsat. headroom names
    two columns, such as that Vds and Vdsat, whose difference is averaged over the
    smallest step, which is the operating point.
    """
    steps = sorted(steps, key=lambda step: step[0])
    amplitudes = [amplitude for amplitude, _ in steps]
    if len(steps) < 3:
        raise MeasurementError("compression needs at least three steps")
    if len(set(amplitudes)) < len(amplitudes):
        raise MeasurementError("two steps share one amplitude")

    inputs = np.array([db(amplitude) for amplitude in amplitudes])
    gain_of = receive_gain if receive else gain
    gains = np.array([gain_of(record, f_lo, f_bb, amplitude, periods)
                      for amplitude, record in steps])

    # small-signal gain
    gain_ss = gains[0]
    if abs(gains[1] - gain_ss) > 0.2:
        raise MeasurementError(
            f"smallest step is not small-signal: gain moves by {gains[1] - gain_ss:.2f} dB "
            f"from {amplitudes[0]:g} V to {amplitudes[1]:g} V")

    # bracketing steps
    target = gain_ss - 1
    compressed = np.flatnonzero(gains <= target)
    if not compressed.size:
        raise MeasurementError(
            f"gain never drops by 1 dB (at most {gain_ss - gains.min():.2f} dB "
            f"up to {amplitudes[-1]:g} V)")
    upper = compressed[0]
    lower = upper - 1

    # interpolation in input dB
    fraction = (gains[lower] - target) / (gains[lower] - gains[upper])
    input_db = inputs[lower] + fraction * (inputs[upper] - inputs[lower])
    output_db = input_db + target
    op1db = output_db - 10 * math.log10(2 * LOAD_OHM) + 30
    available_dbm = input_db - 10 * math.log10(8 * SOURCE_OHM) + 30
    if probes:
        below = probe_at_minimum(steps[lower][1], probes, f_bb, periods)
        above = probe_at_minimum(steps[upper][1], probes, f_bb, periods)
        at_point = below + fraction * (above - below)
        readings = ", ".join(f"{name} {value:.3f}" for name, value in zip(probes, at_point))
        print(f"at the 1 dB point: {readings}", file=sys.stderr)
    if receive:
        return [("rx_ip1db_dbm", available_dbm), ("rx_gain_ss_db", gain_ss)]
    figures = [("op1db_dbm", op1db), ("gain_ss_db", gain_ss)]
    if headroom:
        high, low = headroom
        margin = mean_difference(steps[0][1], high, low, f_bb, periods)
        figures.append(("headroom_mv", 1000 * margin))
    return figures
