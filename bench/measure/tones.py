"""Sideband, image and LO feedthrough figures, and gain flatness."""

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


def flatness(reference, points, amplitude, periods):
    """Gain of each named point less the gain of the reference.

    reference is (record, f_lo, f_bb) and points holds (name, record, f_lo, f_bb).
    """
    gain_ref = gain(*reference, amplitude, periods)
    figures = [("gain_ref_db", gain_ref)]
    for name, record, f_lo, f_bb in points:
        figures.append((name, gain(record, f_lo, f_bb, amplitude, periods) - gain_ref))
    return figures
