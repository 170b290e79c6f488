import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from cli import main
from compression import compression
from record import MeasurementError, read_record
from synthesize import db_to_ratio, limited, time_points, write_record

F_LO = 2e9
F_BB = 200e6
GAIN = 4.0
SATURATION = 0.3


def fundamental(drive):
    """Fundamental of tanh(drive cos x), relative to a unit input."""
    return 2 / math.pi * quad(lambda x: math.tanh(drive * math.cos(x)) * math.cos(x),
                              0, math.pi, epsabs=1e-13, epsrel=1e-13)[0]


def known_point():
    """Input amplitude and output dBm at 1 dB compression, by a fine solve."""
    drive = brentq(lambda d: fundamental(d) / d - db_to_ratio(-1), 0.1, 3, xtol=1e-14)
    output = SATURATION * fundamental(drive)
    return drive * SATURATION / GAIN, 10 * math.log10(output ** 2 / 200 / 1e-3)


def steps(tmp_path, levels):
    """One record per step, levels in dB against the 1 dB input amplitude."""
    point, _ = known_point()
    time = time_points(2 / F_BB, 3 * (F_LO + F_BB))
    result = []
    for number, level in enumerate(levels):
        amplitude = point * db_to_ratio(level)
        path = write_record(tmp_path / f"step_{number}.txt", time,
                            limited(time, F_LO, F_BB, amplitude, GAIN, SATURATION))
        result.append((amplitude, path))
    return result


def measure(steps):
    return dict(compression([(amplitude, read_record(path)) for amplitude, path in steps],
                            F_LO, F_BB, 2))


def test_known_point_in_shuffled_steps(tmp_path, capsys):
    levels = [-0.25, -20.25, 1.75, -6.25, -3.25, 0.75, -12.25, -1.25, -2.25]
    arguments = ["compression", "--f-lo", "2e9", "--f-bb", "200e6", "--periods", "2"]
    for amplitude, path in steps(tmp_path, levels):
        arguments += ["--step", f"{amplitude!r}:{path}"]
    assert main(arguments) == 0

    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    _, op1db = known_point()
    assert list(result) == ["op1db_dbm", "gain_ss_db"]
    assert float(result["gain_ss_db"]) == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert float(result["op1db_dbm"]) == pytest.approx(op1db, abs=0.1)


def test_step_order_does_not_matter(tmp_path):
    levels = [-20.25, -12.25, -6.25, -3.25, -2.25, -1.25, -0.25, 0.75, 1.75]
    forward = steps(tmp_path, levels)
    assert measure(forward) == measure(forward[::-1])


def test_no_compression_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never drops"):
        measure(steps(tmp_path, [-30, -20, -12, -8]))


def test_large_first_step_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not small-signal"):
        measure(steps(tmp_path, [0, 1, 2, 3]))


def probed_steps(tmp_path, levels, lowest):
    """Records with probe columns: vds dips to lowest[k] once, vdsat is 0.1 V above it."""
    point, _ = known_point()
    time = time_points(2 / F_BB, 3 * (F_LO + F_BB))
    result = []
    for number, (level, dip) in enumerate(zip(levels, lowest)):
        amplitude = point * db_to_ratio(level)
        out = limited(time, F_LO, F_BB, amplitude, GAIN, SATURATION)
        vds = 0.5 - (0.5 - dip) * np.exp(-((time - time[-1] + 1 / F_BB) * F_BB * 20) ** 2)
        path = write_record(tmp_path / f"probed_{number}.txt", time, out, vds, vds + 0.1,
                            names=("time", "out", "vds", "vdsat"))
        result.append((amplitude, path))
    return result


def test_probe_read_at_the_point(tmp_path, capsys):
    # the 1 dB point is at level 0, halfway between the third and fourth steps
    levels = [-20, -10, -0.5, 0.5, 3]
    lowest = [0.40, 0.35, 0.30, 0.20, 0.05]
    arguments = ["compression", "--f-lo", "2e9", "--f-bb", "200e6",
                 "--probe", "vds", "--probe", "vdsat"]
    for amplitude, path in probed_steps(tmp_path, levels, lowest):
        arguments += ["--step", f"{amplitude!r}:{path}"]
    assert main(arguments) == 0

    log = capsys.readouterr().err
    readings = dict(item.split() for item in log.split(":", 1)[1].split(","))
    assert float(readings["vds"]) == pytest.approx(0.25, abs=0.02)
    assert float(readings["vdsat"]) == pytest.approx(0.35, abs=0.02)


def test_probe_of_missing_column_fails(tmp_path):
    arguments = ["compression", "--f-lo", "2e9", "--f-bb", "200e6", "--probe", "vds"]
    for amplitude, path in steps(tmp_path, [-20, -10, -0.5, 2]):
        arguments += ["--step", f"{amplitude!r}:{path}"]
    assert main(arguments) == 1


def headroom_steps(tmp_path, margins):
    """Records whose vds sits margins[k] above vdsat on average, with a ripple."""
    point, _ = known_point()
    time = time_points(2 / F_BB, 3 * (F_LO + F_BB))
    result = []
    for number, (level, margin) in enumerate(zip([-20, -10, -0.5, 2], margins)):
        amplitude = point * db_to_ratio(level)
        out = limited(time, F_LO, F_BB, amplitude, GAIN, SATURATION)
        vdsat = 0.25 + 0.02 * np.cos(2 * np.pi * F_BB * time)
        vds = vdsat + margin + 0.05 * np.sin(2 * np.pi * F_LO * time)
        path = write_record(tmp_path / f"headroom_{number}.txt", time, out, vds, vdsat,
                            names=("time", "out", "vds", "vdsat"))
        result.append((amplitude, path))
    return result


def headroom_arguments(steps):
    arguments = ["compression", "--f-lo", "2e9", "--f-bb", "200e6", "--headroom", "vds:vdsat"]
    for amplitude, path in steps:
        arguments += ["--step", f"{amplitude!r}:{path}"]
    return arguments


def test_headroom_from_the_smallest_step(tmp_path, capsys):
    # shuffled, so the smallest step is not the first given
    steps = headroom_steps(tmp_path, [0.060, 0.030, 0.010, -0.020])
    assert main(headroom_arguments([steps[2], steps[0], steps[3], steps[1]])) == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(result["headroom_mv"]) == pytest.approx(60, abs=1)


def test_headroom_sign(tmp_path, capsys):
    steps = headroom_steps(tmp_path, [-0.060, 0.030, 0.010, -0.020])
    assert main(headroom_arguments(steps)) == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(result["headroom_mv"]) == pytest.approx(-60, abs=1)


def test_headroom_of_missing_column_fails(tmp_path):
    arguments = ["compression", "--f-lo", "2e9", "--f-bb", "200e6", "--headroom", "vds:vdsat"]
    for amplitude, path in steps(tmp_path, [-20, -10, -0.5, 2]):
        arguments += ["--step", f"{amplitude!r}:{path}"]
    assert main(arguments) == 1


def test_headroom_needs_two_names():
    with pytest.raises(SystemExit):
        main(["compression", "--f-lo", "2e9", "--f-bb", "200e6", "--headroom", "vds",
              "--step", "0.1:x.txt", "--step", "0.2:y.txt", "--step", "0.3:z.txt"])
