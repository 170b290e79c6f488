"""Envelope of a tone after enable, and its settling time."""

import math
from dataclasses import replace

import numpy as np
from scipy import signal

from record import MeasurementError
from spectrum import amplitudes, check_plan, db
from worst import worst

BAND_DB = 1.0
PURITY_DB = 20.0

# The settled window begins 150 ns after enable, the limit of both settling rows, so
# any reading up to the limit is taken against a level that has already settled.
SETTLED_AFTER = 150e-9
SETTLE_WINDOW = 50e-9
GUARD = 20e-9


def quadrature_record(record, quadrature):
    """The record as the complex baseband signal + j quadrature."""
    if quadrature not in record.columns:
        raise MeasurementError(
            f"{record.path}: no column {quadrature!r} (has {' '.join(record.columns)})")
    return replace(record, values=record.values + 1j * record.columns[quadrature])


def tone_envelope(record, frequency, highest, bandwidth):
    """Envelope of the tone at frequency alone, with its own time axis.

    A real record holds the tone as a cosine, a complex one as a phasor turning at
    +frequency, so a complex record rejects the tone at -frequency.
    """
    # The grid has 20 points per period of the highest product that the filter has
    # to remove, so none of them aliases near the tone.
    rate = 20 * highest
    grid = np.arange(record.time[0], record.time[-1], 1 / rate)
    mixed = np.interp(grid, record.time, record.values) * np.exp(-2j * np.pi * frequency * grid)

    # The filter must be causal. A zero-phase filter would let the envelope rise
    # before the tone does, and an FFT would fold the end of the record onto its start.
    # Second-order sections keep it accurate at a cutoff this far below the grid rate.
    sections = signal.butter(4, bandwidth, fs=rate, output="sos")
    filtered = signal.sosfilt(sections, mixed)

    # group delay at DC from the phase slope just above it
    probe = bandwidth / 1000
    response = signal.freqz_sos(sections, worN=[probe], fs=rate)[1][0]
    delay = -np.angle(response) / (2 * np.pi * probe)
    scale = 1 if np.iscomplexobj(record.values) else 2
    return grid - delay, scale * np.abs(filtered)


def wanted_envelope(record, f_lo, f_bb, bandwidth):
    """Envelope of the upconverter's wanted tone at f_lo + f_bb."""
    return tone_envelope(record, f_lo + f_bb, 3 * f_lo + f_bb, bandwidth)


def tone_margin(record, frequency, bandwidth, start, stop):
    """Tone's bin over the strongest other bin within bandwidth of it, in dB.

    A real record has no negative frequencies, so its bins start above DC.
    """
    span = stop - start
    wanted = round(frequency * span)
    lowest = math.ceil((frequency - bandwidth) * span - 1e-6)
    if not np.iscomplexobj(record.values):
        lowest = max(1, lowest)
    highest = math.floor((frequency + bandwidth) * span + 1e-6)
    bins = list(range(lowest, highest + 1))
    levels = amplitudes(record, [k / span for k in bins], start, stop)

    strongest = worst(level for k, level in zip(bins, levels) if k != wanted)
    if strongest == 0:
        return math.inf
    return db(levels[bins.index(wanted)] / strongest)


def settling(record, frequency, highest, period, enable, bandwidth,
             settled_after, settle_window, guard):
    """Settling time after enable and the settled level of the tone at frequency."""
    start = enable + settled_after
    stop = start + settle_window
    if enable < record.time[0]:
        raise MeasurementError(
            f"{record.path}: enable at {enable * 1e9:.3f} ns is ahead of the record")
    record.require(record.time[0], stop + guard)

    # tone purity in the settled window
    periods = math.floor(settle_window / period + 1e-6)
    if periods < 1:
        raise MeasurementError("settled window holds no whole baseband period")
    margin = tone_margin(record, frequency, bandwidth, stop - periods * period, stop)
    if margin < PURITY_DB:
        raise MeasurementError(
            f"{record.path}: the tone at {frequency / 1e6:g} MHz is {margin:.1f} dB above "
            f"the rest of the band, {PURITY_DB:g} dB needed")

    # settled value
    time, level = tone_envelope(record, frequency, highest, bandwidth)
    settled = level[(time >= start) & (time <= stop)].mean()

    # last exit from the 1 dB band
    low = settled * 10 ** (-BAND_DB / 20)
    high = settled * 10 ** (BAND_DB / 20)
    after = (time >= enable) & (time <= stop)
    outside = time[after & ((level < low) | (level > high))]
    settle = worst(outside) - enable if outside.size else 0.0
    return settle, settled


def envelope(record, f_lo, f_bb, amplitude, enable, guard=GUARD, settle_window=SETTLE_WINDOW,
             bandwidth=200e6, settled_after=SETTLED_AFTER):
    """Settling of the upconverter's wanted sideband, from its real output."""
    check_plan(f_lo, f_bb)
    if bandwidth >= f_lo:
        raise MeasurementError("bandwidth must stay below f_lo")
    settle, settled = settling(record, f_lo + f_bb, 3 * f_lo + f_bb, 1 / f_bb, enable,
                               bandwidth, settled_after, settle_window, guard)
    return [("settle_ns", settle * 1e9), ("gain_db", db(settled / amplitude))]


def baseband_envelope(record, f_lo, f_bb, amplitude, enable, guard=GUARD,
                      settle_window=SETTLE_WINDOW, bandwidth=200e6, settled_after=SETTLED_AFTER):
    """Settling of the receive baseband, from its complex record I + j Q.

    The wanted tone turns at +f_bb. amplitude is the receive input's, so gain_db
    is the baseband amplitude of one channel over it.
    """
    check_plan(f_lo, f_bb)
    if not np.iscomplexobj(record.values):
        raise MeasurementError(f"{record.path}: the receive baseband needs both I and Q")
    if bandwidth >= f_lo - f_bb:
        raise MeasurementError("bandwidth must stay below f_lo - f_bb")
    settle, settled = settling(record, f_bb, 3 * f_lo + f_bb, 1 / f_bb, enable,
                               bandwidth, settled_after, settle_window, guard)
    return [("settle_ns", settle * 1e9), ("gain_db", db(settled / amplitude))]
