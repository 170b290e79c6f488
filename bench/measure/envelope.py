"""Envelope of the wanted sideband after enable, and its settling time."""

import math

import numpy as np
from scipy import signal

from record import MeasurementError
from spectrum import amplitudes, check_plan, db
from worst import worst

SHORTEST_RECORD = 300e-9
BAND_DB = 1.0
PURITY_DB = 20.0


def wanted_envelope(record, f_lo, f_bb, bandwidth):
    """Envelope of the tone at f_lo + f_bb alone, with its own time axis."""
    wanted = f_lo + f_bb

    # The grid has 20 points per period of 3 f_lo + f_bb, the highest product
    # that the filter has to remove, so none of them aliases near the wanted tone.
    rate = 20 * (3 * f_lo + f_bb)
    grid = np.arange(record.time[0], record.time[-1], 1 / rate)
    mixed = np.interp(grid, record.time, record.values) * np.exp(-2j * np.pi * wanted * grid)

    # The filter must be causal. A zero-phase filter would let the envelope rise
    # before the tone does, and an FFT would fold the end of the record onto its start.
    # Second-order sections keep it accurate at a cutoff this far below the grid rate.
    sections = signal.butter(4, bandwidth, fs=rate, output="sos")
    filtered = signal.sosfilt(sections, mixed)

    # group delay at DC from the phase slope just above it
    probe = bandwidth / 1000
    response = signal.freqz_sos(sections, worN=[probe], fs=rate)[1][0]
    delay = -np.angle(response) / (2 * np.pi * probe)
    return grid - delay, 2 * np.abs(filtered)


def sideband_margin(record, f_lo, f_bb, bandwidth, start, stop):
    """Wanted bin over the strongest other bin within bandwidth of it, in dB."""
    span = stop - start
    wanted = round((f_lo + f_bb) * span)
    lowest = max(1, math.ceil((f_lo + f_bb - bandwidth) * span - 1e-6))
    highest = math.floor((f_lo + f_bb + bandwidth) * span + 1e-6)
    bins = list(range(lowest, highest + 1))
    levels = amplitudes(record, [k / span for k in bins], start, stop)

    strongest = worst(level for k, level in zip(bins, levels) if k != wanted)
    if strongest == 0:
        return math.inf
    return db(levels[bins.index(wanted)] / strongest)


def envelope(record, f_lo, f_bb, amplitude, enable,
             guard=20e-9, settle_window=100e-9, bandwidth=200e6):
    check_plan(f_lo, f_bb)
    if bandwidth >= f_lo:
        raise MeasurementError("bandwidth must stay below f_lo")
    record.require(record.time[0], SHORTEST_RECORD)
    stop = record.time[-1] - guard
    settle_start = stop - settle_window
    if not record.time[0] <= enable < settle_start:
        raise MeasurementError(
            f"{record.path}: enable at {enable * 1e9:.3f} ns is not ahead of "
            f"the settled window at {settle_start * 1e9:.3f} ns")

    # sideband purity in the settled window
    periods = math.floor(settle_window * f_bb + 1e-6)
    if periods < 1:
        raise MeasurementError("settled window holds no whole baseband period")
    margin = sideband_margin(record, f_lo, f_bb, bandwidth, stop - periods / f_bb, stop)
    if margin < PURITY_DB:
        raise MeasurementError(
            f"{record.path}: wanted sideband is {margin:.1f} dB above the rest "
            f"of the band, {PURITY_DB:g} dB needed")

    # settled value
    time, level = wanted_envelope(record, f_lo, f_bb, bandwidth)
    settled = level[(time >= settle_start) & (time <= stop)].mean()
    gain_db = db(settled / amplitude)

    # last exit from the 1 dB band
    low = settled * 10 ** (-BAND_DB / 20)
    high = settled * 10 ** (BAND_DB / 20)
    after = (time >= enable) & (time <= stop)
    outside = time[after & ((level < low) | (level > high))]
    settle = worst(outside) - enable if outside.size else 0.0
    return [("settle_ns", settle * 1e9), ("gain_db", gain_db)]
