"""Sideband, image and LO feedthrough figures, and gain flatness."""

from record import MeasurementError, Record
from spectrum import amplitudes, check_plan, db


def levels(record, f_lo, f_bb, periods, end=None):
    """Wanted, image and LO amplitudes over the last periods before end."""
    check_plan(f_lo, f_bb)
    stop = record.time[-1] if end is None else end
    start = stop - periods / f_bb
    return amplitudes(record, [f_lo + f_bb, f_lo - f_bb, f_lo], start, stop)


def gain(record, f_lo, f_bb, amplitude, periods, end=None):
    wanted, _, _ = levels(record, f_lo, f_bb, periods, end)
    return db(wanted / amplitude)


def tones(record, f_lo, f_bb, amplitude, periods, end=None):
    wanted, image, leak = levels(record, f_lo, f_bb, periods, end)
    return [
        ("gain_db", db(wanted / amplitude)),
        ("image_dbc", db(image / wanted)),
        ("lo_dbc", db(leak / wanted)),
    ]


def flatness(reference, points, amplitude, periods, gain_of=gain, reference_name="gain_ref_db"):
    """Gain of each named point less the gain of the reference.

    reference is (record, f_lo, f_bb) and points holds (name, record, f_lo, f_bb).
    """
    gain_ref = gain_of(*reference, amplitude, periods)
    figures = [(reference_name, gain_ref)]
    for name, record, f_lo, f_bb in points:
        figures.append((name, gain_of(record, f_lo, f_bb, amplitude, periods) - gain_ref))
    return figures


# receive path

RECEIVE_COLUMNS = ("rx_i", "rx_q")


def receive_levels(record, f_bb, periods, end=None):
    """I-pair amplitude at f_bb, and the complex baseband rx_i + j rx_q at +f_bb and -f_bb.

    The receive input sits at f_lo + f_bb, so the wanted baseband turns at +f_bb
    and its image at -f_bb.
    """
    for name in RECEIVE_COLUMNS:
        if name not in record.columns:
            raise MeasurementError(f"{record.path}: no column {name!r}")
    stop = record.time[-1] if end is None else end
    start = stop - periods / f_bb
    pair = Record(record.path, record.time, record.columns["rx_i"], record.columns)
    both = Record(record.path, record.time,
                  record.columns["rx_i"] + 1j * record.columns["rx_q"], record.columns)
    (i_pair,) = amplitudes(pair, [f_bb], start, stop)
    wanted, image = amplitudes(both, [f_bb, -f_bb], start, stop)
    return i_pair, wanted, image


def receive_gain(record, f_lo, f_bb, amplitude, periods, end=None):
    check_plan(f_lo, f_bb)
    i_pair, _, _ = receive_levels(record, f_bb, periods, end)
    return db(i_pair / amplitude)


def receive(record, f_lo, f_bb, amplitude, periods, end=None):
    check_plan(f_lo, f_bb)
    i_pair, wanted, image = receive_levels(record, f_bb, periods, end)
    return [
        ("rx_gain_db", db(i_pair / amplitude)),
        ("rx_image_dbc", db(image / wanted)),
    ]


def loopback(record, f_lo, f_bb, amplitude, periods, end=None):
    """Receive baseband over transmit baseband through a pad, with the pad's own ratio.

    The record holds out (transmit output), rf (receive input pins) and rx_i, rx_q.
    """
    if "rf" not in record.columns:
        raise MeasurementError(f"{record.path}: no column 'rf'")
    stop = record.time[-1] if end is None else end
    start = stop - periods / f_bb
    received = Record(record.path, record.time, record.columns["rf"], record.columns)
    transmitted, _, _ = levels(record, f_lo, f_bb, periods, end)
    (at_input,) = amplitudes(received, [f_lo + f_bb], start, stop)
    i_pair, _, _ = receive_levels(record, f_bb, periods, end)
    return [
        ("loopback_db", db(i_pair / amplitude)),
        ("pad_db", db(at_input / transmitted)),
        ("tx_loaded_db", db(transmitted / amplitude)),
    ]
