"""Tone amplitudes over windows of whole baseband periods."""

import math

import numpy as np

from record import MeasurementError


def check_plan(f_lo, f_bb):
    """Fail unless f_lo is a whole multiple (2 or more) of f_bb."""
    if f_lo <= 0 or f_bb <= 0:
        raise MeasurementError("frequencies must be positive")
    ratio = f_lo / f_bb
    if round(ratio) < 2 or abs(ratio - round(ratio)) > 1e-6:
        raise MeasurementError(
            f"f_lo {f_lo:g} Hz is not a multiple of f_bb {f_bb:g} Hz (2 or more)")


def db(ratio):
    if not ratio > 0:
        raise MeasurementError("no signal where one is needed (ratio of zero)")
    return 20 * math.log10(ratio)


def clip(record, start, stop):
    inside = (record.time > start) & (record.time < stop)
    edges = np.interp([start, stop], record.time, record.values)
    time = np.concatenate(([start], record.time[inside], [stop]))
    values = np.concatenate(([edges[0]], record.values[inside], [edges[1]]))
    return time, values


def phasors(record, frequencies, start, stop):
    """Complex peak amplitude of each tone over start to stop."""
    record.require(start, stop)
    time, values = clip(record, start, stop)

    # We integrate on the simulator's own time points by the trapezoidal rule
    # instead of resampling. The product with the matching exponential is smooth,
    # so the rule is close to exact, and no LO harmonic can alias into a bin.
    span = stop - start
    return np.array([
        2 / span * np.trapezoid(values * np.exp(-2j * np.pi * frequency * time), time)
        for frequency in frequencies])


def amplitudes(record, frequencies, start, stop):
    """Peak amplitude of each tone over start to stop."""
    return np.abs(phasors(record, frequencies, start, stop))
