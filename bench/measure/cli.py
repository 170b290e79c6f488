"""Command line of the measurement code."""

import argparse
import math
import re
import sys

from compression import compression
from envelope import baseband_envelope, envelope, quadrature_record
from record import MeasurementError, read_record
from tones import flatness, loopback, receive, receive_gain, tones

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


# option values

def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be positive: {text!r}")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more: {text!r}")
    return value


def run_point(text):
    """FILE:F_LO:F_BB"""
    parts = text.rsplit(":", 2)
    if len(parts) != 3 or not parts[0]:
        raise argparse.ArgumentTypeError(f"expected FILE:F_LO:F_BB, got {text!r}")
    return parts[0], positive(parts[1]), positive(parts[2])


def named_point(text):
    """NAME=FILE:F_LO:F_BB"""
    name, equals, rest = text.partition("=")
    if not equals or not NAME.match(name):
        raise argparse.ArgumentTypeError(f"expected NAME=FILE:F_LO:F_BB, got {text!r}")
    return (name, *run_point(rest))


def column_pair(text):
    """HIGH:LOW"""
    high, colon, low = text.partition(":")
    if not colon or not NAME.match(high) or not NAME.match(low):
        raise argparse.ArgumentTypeError(f"expected HIGH:LOW column names, got {text!r}")
    return high, low


def step(text):
    """AMPLITUDE:FILE"""
    amplitude, colon, path = text.partition(":")
    if not colon or not path:
        raise argparse.ArgumentTypeError(f"expected AMPLITUDE:FILE, got {text!r}")
    return positive(amplitude), path


# subcommands

def run_tones(options):
    record = read_record(options.record, options.signal)
    return tones(record, options.f_lo, options.f_bb, options.amp, options.periods, options.end)


def run_receive(options):
    record = read_record(options.record, "rx_i")
    return receive(record, options.f_lo, options.f_bb, options.amp, options.periods, options.end)


def run_loopback(options):
    record = read_record(options.record, "out")
    return loopback(record, options.f_lo, options.f_bb, options.amp, options.periods, options.end)


def run_flatness(options):
    names = [point[0] for point in options.point + options.image]
    if len(set(names)) < len(names) or "gain_ref_db" in names:
        raise MeasurementError("point names must be unique and not gain_ref_db")
    if options.image and not options.receive:
        raise MeasurementError("--image needs --receive")

    # a record named by a point and an image is read once
    records = {}

    def record(path):
        if path not in records:
            records[path] = read_record(path, options.signal)
        return records[path]

    path, f_lo, f_bb = options.ref
    reference = (record(path), f_lo, f_bb)
    points = [(name, record(path), f_lo, f_bb) for name, path, f_lo, f_bb in options.point]
    if not options.receive:
        return flatness(reference, points, options.amp, options.periods)

    figures = flatness(reference, points, options.amp, options.periods, receive_gain,
                       "rx_gain_ref_db")

    # the Q pins at each point, which the I-pair gain cannot see
    for name, path, f_lo, f_bb in options.image:
        image = dict(receive(record(path), f_lo, f_bb, options.amp, options.periods))
        figures.append((name, image["rx_image_dbc"]))
    return figures


def run_compression(options):
    steps = [(amplitude, read_record(path, options.signal)) for amplitude, path in options.step]
    return compression(steps, options.f_lo, options.f_bb, options.periods, options.probe,
                       options.headroom, options.receive)


def run_envelope(options):
    record = read_record(options.record, options.signal)
    return envelope(record, options.f_lo, options.f_bb, options.amp, options.enable,
                    options.guard, options.settle_window, options.bandwidth)


def run_baseband(options):
    record = quadrature_record(read_record(options.record, options.signal), options.quadrature)
    return baseband_envelope(record, options.f_lo, options.f_bb, options.amp, options.enable,
                             options.guard, options.settle_window, options.bandwidth)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="measure", description="Figures of the upconverter benches from ngspice records.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, run, summary):
        sub = commands.add_parser(name, help=summary)
        sub.set_defaults(run=run)
        sub.add_argument("--signal", default="out", help="signal column (default out)")
        sub.add_argument("--print", action="append", dest="keep", metavar="FIGURE",
                         help="print only these figures (default: all)")
        return sub

    def tone_record(sub, amplitude_help):
        sub.add_argument("--record", required=True)
        sub.add_argument("--f-lo", type=positive, required=True)
        sub.add_argument("--f-bb", type=positive, required=True)
        sub.add_argument("--amp", type=positive, required=True, help=amplitude_help)
        sub.add_argument("--periods", type=count, default=2)
        sub.add_argument("--end", type=positive, help="window end in s (default: end of record)")

    tone_record(command("tones", run_tones, "gain, image and LO feedthrough"),
                "baseband amplitude of one channel")
    tone_record(command("receive", run_receive, "receive gain and image"),
                "receive source amplitude")
    tone_record(command("loopback", run_loopback, "receive baseband over transmit baseband"),
                "transmit baseband amplitude")

    sub = command("flatness", run_flatness, "gain of each point against a reference")
    sub.add_argument("--ref", type=run_point, required=True, metavar="FILE:F_LO:F_BB")
    sub.add_argument("--point", type=named_point, action="append", required=True,
                     metavar="NAME=FILE:F_LO:F_BB")
    sub.add_argument("--amp", type=positive, required=True)
    sub.add_argument("--periods", type=count, default=2)
    sub.add_argument("--receive", action="store_true",
                     help="receive gain from the rx_i and rx_q columns")
    sub.add_argument("--image", type=named_point, action="append", default=[],
                     metavar="NAME=FILE:F_LO:F_BB",
                     help="receive image of a record, printed as NAME (with --receive)")

    sub = command("compression", run_compression, "output 1 dB compression point")
    sub.add_argument("--f-lo", type=positive, required=True)
    sub.add_argument("--f-bb", type=positive, required=True)
    sub.add_argument("--periods", type=count, default=2)
    sub.add_argument("--step", type=step, action="append", required=True,
                     metavar="AMPLITUDE:FILE")
    sub.add_argument("--probe", action="append", default=[], metavar="COLUMN",
                     help="column reported at the 1 dB point (log only)")
    sub.add_argument("--receive", action="store_true",
                     help="receive gain from the rx_i and rx_q columns, point as available power")
    sub.add_argument("--headroom", type=column_pair, metavar="HIGH:LOW",
                     help="mean of HIGH less LOW at the smallest step, printed in mV")

    sub = command("envelope", run_envelope, "settling of the wanted sideband after enable")
    sub.add_argument("--record", required=True)
    sub.add_argument("--f-lo", type=positive, required=True)
    sub.add_argument("--f-bb", type=positive, required=True)
    sub.add_argument("--amp", type=positive, required=True)
    sub.add_argument("--enable", type=float, required=True, help="enable time in s")
    sub.add_argument("--guard", type=positive, default=20e-9)
    sub.add_argument("--settle-window", type=positive, default=50e-9)
    sub.add_argument("--bandwidth", type=positive, default=200e6)

    sub = command("baseband", run_baseband, "settling of the receive baseband after enable")
    sub.set_defaults(signal="rx_i")
    sub.add_argument("--quadrature", default="rx_q", help="Q column (default rx_q)")
    sub.add_argument("--record", required=True)
    sub.add_argument("--f-lo", type=positive, required=True)
    sub.add_argument("--f-bb", type=positive, required=True)
    sub.add_argument("--amp", type=positive, required=True, help="receive input amplitude")
    sub.add_argument("--enable", type=float, required=True, help="enable time in s")
    sub.add_argument("--guard", type=positive, default=20e-9)
    sub.add_argument("--settle-window", type=positive, default=50e-9)
    sub.add_argument("--bandwidth", type=positive, default=200e6)
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        figures = options.run(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
        if options.keep:
            known = [name for name, _ in figures]
            unknown = [name for name in options.keep if name not in known]
            if unknown:
                raise MeasurementError(f"no figure {', '.join(unknown)} (has {', '.join(known)})")
            figures = [(name, value) for name, value in figures if name in options.keep]
    except MeasurementError as error:
        print(f"measure {options.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
