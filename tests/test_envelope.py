import math

import numpy as np
import pytest

from cli import main
from envelope import envelope, tone_margin
from record import MeasurementError, read_record
from synthesize import db_to_ratio, rising, time_points, tone, upconverted, write_record

F_LO = 1e9
F_BB = 20e6
AMPLITUDE = 0.01
WANTED = AMPLITUDE * db_to_ratio(10)
ENABLE = 20e-9
START = 40e-9
TAU = 10e-9


def transmit(tmp_path, stop=240e-9, image_dbc=-100, lo_dbc=-100, swap=False, dip=None):
    """Output that turns on at START with time constant TAU, optionally dipping by 4.4 dB."""
    time = time_points(stop, 3 * F_LO)
    out = upconverted(time, F_LO, F_BB, WANTED, WANTED * db_to_ratio(image_dbc),
                      WANTED * db_to_ratio(lo_dbc), WANTED * db_to_ratio(-10), swap)
    out = out * rising(time, START, TAU)
    if dip:
        out = np.where((time >= dip[0]) & (time < dip[1]), 0.6 * out, out)
    return read_record(write_record(tmp_path / "transmit.txt", time, out))


def measure(record, **options):
    return dict(envelope(record, F_LO, F_BB, AMPLITUDE, ENABLE, **options))


def test_settles_at_known_time(tmp_path, capsys):
    record = transmit(tmp_path)
    assert main(["envelope", "--record", record.path, "--f-lo", "1e9", "--f-bb", "20e6",
                 "--amp", "0.01", "--enable", "20e-9"]) == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    known = START - ENABLE + TAU * math.log(1 / (1 - db_to_ratio(-1)))
    assert list(result) == ["settle_ns", "gain_db"]
    assert float(result["settle_ns"]) == pytest.approx(known * 1e9, abs=2)
    assert float(result["gain_db"]) == pytest.approx(10, abs=0.1)


def test_late_glitch_sets_settling(tmp_path):
    result = measure(transmit(tmp_path, dip=(140e-9, 150e-9)))
    assert result["settle_ns"] == pytest.approx(130, abs=2)


def test_glitch_in_settled_window_sets_settling(tmp_path):
    result = measure(transmit(tmp_path, dip=(200e-9, 205e-9)))
    assert result["settle_ns"] == pytest.approx(185, abs=2)


def test_steady_output_settles_at_enable(tmp_path):
    time = time_points(240e-9, 3 * F_LO)
    path = write_record(tmp_path / "steady.txt", time, upconverted(time, F_LO, F_BB, WANTED))
    assert measure(read_record(path))["settle_ns"] == 0


def test_healthy_image_and_lo_pass(tmp_path):
    result = measure(transmit(tmp_path, image_dbc=-30, lo_dbc=-30))
    assert result["gain_db"] == pytest.approx(10, abs=0.1)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="truncated"):
        measure(transmit(tmp_path, stop=235e-9))


def test_enable_ahead_of_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ahead of the record"):
        dict(envelope(transmit(tmp_path), F_LO, F_BB, AMPLITUDE, -1e-9))


def test_window_without_whole_period_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no whole baseband period"):
        measure(transmit(tmp_path), settle_window=40e-9)


def test_dead_chain_fails(tmp_path):
    time = time_points(240e-9, 3 * F_LO)
    path = write_record(tmp_path / "dead.txt", time, tone(time, F_LO, 0.01, 0.4))
    with pytest.raises(MeasurementError, match="above the rest"):
        measure(read_record(path))


def test_swapped_sign_fails(tmp_path):
    with pytest.raises(MeasurementError, match="above the rest"):
        measure(transmit(tmp_path, swap=True))


@pytest.mark.parametrize("image_dbc, lo_dbc", [(-15, -25), (-25, -15)])
def test_margin_against_strongest_tone(tmp_path, image_dbc, lo_dbc):
    record = transmit(tmp_path, image_dbc=image_dbc, lo_dbc=lo_dbc)
    margin = tone_margin(record, F_LO + F_BB, 200e6, 170e-9, 220e-9)
    assert margin == pytest.approx(15, abs=0.1)


def test_narrow_band_reads_wanted_alone(tmp_path):
    result = measure(transmit(tmp_path, image_dbc=-25, lo_dbc=-25), bandwidth=30e6)
    assert result["gain_db"] == pytest.approx(10, abs=0.1)


def test_end_of_record_inside_guard_is_ignored(tmp_path):
    result = measure(transmit(tmp_path, dip=(225e-9, 240e-9)))
    known = START - ENABLE + TAU * math.log(1 / (1 - db_to_ratio(-1)))
    assert result["settle_ns"] == pytest.approx(known * 1e9, abs=2)
