import math

import numpy as np
import pytest

from cli import main
from envelope import baseband_envelope, quadrature_record
from record import MeasurementError, read_record
from synthesize import baseband, db_to_ratio, rising, time_points, write_record

F_LO = 1e9
F_BB = 20e6
AMPLITUDE = 0.01
LEVEL = AMPLITUDE * db_to_ratio(-6)
ENABLE = 20e-9
START = 60e-9
TAU = 15e-9
NAMES = ("time", "rx_i", "rx_q")


def received(tmp_path, stop=240e-9, conjugate=False, level=LEVEL, leak=0.0, offset=0.0):
    """Baseband that turns on at START with time constant TAU, with LO feedthrough
    and a DC offset on I."""
    time = time_points(stop, F_LO)
    rx_i, rx_q = baseband(time, F_BB, level, conjugate, leak, F_LO)
    onset = rising(time, START, TAU)
    path = write_record(tmp_path / "receive.txt", time, (rx_i + offset) * onset, rx_q * onset,
                        names=NAMES)
    return path


def measure(path, **options):
    record = quadrature_record(read_record(path, "rx_i"), "rx_q")
    return dict(baseband_envelope(record, F_LO, F_BB, AMPLITUDE, ENABLE, **options))


def test_settles_at_known_time(tmp_path, capsys):
    path = received(tmp_path, leak=LEVEL)
    assert main(["baseband", "--record", str(path), "--f-lo", "1e9", "--f-bb", "20e6",
                 "--amp", "0.01", "--enable", "20e-9"]) == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    known = START - ENABLE + TAU * math.log(1 / (1 - db_to_ratio(-1)))
    assert list(result) == ["settle_ns", "gain_db"]
    assert float(result["settle_ns"]) == pytest.approx(known * 1e9, abs=2)
    assert float(result["gain_db"]) == pytest.approx(-6, abs=0.1)


def test_conjugate_tone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="above the rest"):
        measure(received(tmp_path, conjugate=True))


def test_dead_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="above the rest"):
        measure(received(tmp_path, level=LEVEL * 1e-3, leak=LEVEL, offset=LEVEL / 10))


def test_offset_below_purity_limit_passes(tmp_path):
    result = measure(received(tmp_path, offset=LEVEL * db_to_ratio(-26)))
    assert result["gain_db"] == pytest.approx(-6, abs=0.1)


def test_silent_record_fails(tmp_path):
    time = time_points(240e-9, F_LO)
    path = write_record(tmp_path / "silent.txt", time, 0 * time, 0 * time, names=NAMES)
    with pytest.raises(MeasurementError):
        measure(path)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="truncated"):
        measure(received(tmp_path, stop=235e-9))


def test_window_too_long_for_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="truncated"):
        measure(received(tmp_path), settle_window=100e-9)


def test_one_channel_fails(tmp_path):
    time = time_points(240e-9, F_LO)
    rx_i, _ = baseband(time, F_BB, LEVEL)
    path = write_record(tmp_path / "one.txt", time, rx_i, names=("time", "rx_i"))
    assert main(["baseband", "--record", str(path), "--f-lo", "1e9", "--f-bb", "20e6",
                 "--amp", "0.01", "--enable", "20e-9"]) == 1


def test_real_record_fails(tmp_path):
    record = read_record(received(tmp_path), "rx_i")
    with pytest.raises(MeasurementError, match="both I and Q"):
        baseband_envelope(record, F_LO, F_BB, AMPLITUDE, ENABLE)


def test_steady_baseband_settles_at_enable(tmp_path):
    time = time_points(240e-9, F_LO)
    path = write_record(tmp_path / "steady.txt", time, *baseband(time, F_BB, LEVEL), names=NAMES)
    assert measure(path)["settle_ns"] == 0


def test_level_step_sets_settling(tmp_path):
    time = time_points(240e-9, F_LO)
    rx_i, rx_q = baseband(time, F_BB, LEVEL)
    step = np.where(time < 120e-9, 1.3, 1.0)
    path = write_record(tmp_path / "step.txt", time, rx_i * step, rx_q * step, names=NAMES)
    assert measure(path)["settle_ns"] == pytest.approx(100, abs=2)
