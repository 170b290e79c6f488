import math

import numpy as np
import pytest
from scipy.optimize import brentq

from cli import main
from record import MeasurementError, read_record
from synthesize import db_to_ratio, time_points, tone, write_record
from tones import receive

F_LO = 2e9
F_BB = 200e6
SOURCE = 0.01
RX_NAMES = ("time", "rx_i", "rx_q")


def quadrature(time, wanted, image, f_bb=F_BB):
    """rx_i and rx_q of a tone turning at +f_bb with an image turning at -f_bb."""
    plus = wanted * np.exp(1j * (2 * np.pi * f_bb * time + 0.4))
    minus = image * np.exp(-1j * (2 * np.pi * f_bb * time + 1.7))
    both = plus + minus
    return both.real, both.imag


def rx_record(path, wanted, image, f_lo=F_LO, f_bb=F_BB, periods=3, leak=0.0):
    time = time_points(periods / f_bb, 3 * f_lo)
    rx_i, rx_q = quadrature(time, wanted, image, f_bb)
    rx_i = rx_i + tone(time, f_lo, leak, 0.2)
    rx_q = rx_q + tone(time, f_lo, leak, 1.9)
    return write_record(path, time, rx_i, rx_q, names=RX_NAMES)


def figures(argv, capsys):
    assert main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_gain_and_image(tmp_path, capsys):
    wanted = SOURCE * db_to_ratio(-3)
    path = rx_record(tmp_path / "rx.txt", wanted, wanted * db_to_ratio(-35), leak=0.02)
    result = figures(["receive", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                      "--amp", "0.01"], capsys)
    assert list(result) == ["rx_gain_db", "rx_image_dbc"]
    assert result["rx_gain_db"] == pytest.approx(-3, abs=0.05)
    assert result["rx_image_dbc"] == pytest.approx(-35, abs=0.05)


def test_conjugate_reads_as_image(tmp_path):
    wanted = SOURCE * db_to_ratio(-3)
    path = rx_record(tmp_path / "rx.txt", wanted * db_to_ratio(-35), wanted)
    result = dict(receive(read_record(path, "rx_i"), F_LO, F_BB, SOURCE, 2))
    assert result["rx_image_dbc"] == pytest.approx(35, abs=0.05)


def test_gain_is_one_pair_not_the_complex_sum(tmp_path):
    # rx_i alone carries the wanted amplitude; |rx_i + j rx_q| is twice as large
    wanted = SOURCE
    path = rx_record(tmp_path / "rx.txt", wanted, 0.0)
    result = dict(receive(read_record(path, "rx_i"), F_LO, F_BB, SOURCE, 2))
    assert result["rx_gain_db"] == pytest.approx(0, abs=0.05)


def test_missing_quadrature_fails(tmp_path):
    time = time_points(3 / F_BB, 3 * F_LO)
    path = write_record(tmp_path / "rx.txt", time, tone(time, F_BB, SOURCE, 0),
                        names=("time", "rx_i"))
    with pytest.raises(MeasurementError, match="rx_q"):
        receive(read_record(path, "rx_i"), F_LO, F_BB, SOURCE, 2)


def test_truncated_record_fails(tmp_path, capsys):
    path = rx_record(tmp_path / "rx.txt", SOURCE, 0.0, periods=1.5)
    assert main(["receive", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                 "--amp", "0.01"]) == 1
    assert "shorter than the window" in capsys.readouterr().err


def test_flatness_of_receive_points(tmp_path, capsys):
    reference = rx_record(tmp_path / "ref.txt", SOURCE * db_to_ratio(-3), 0.0)
    low = rx_record(tmp_path / "low.txt", SOURCE * db_to_ratio(-2), 0.0, f_lo=1e8, f_bb=1e7)
    high = rx_record(tmp_path / "high.txt", SOURCE * db_to_ratio(-5.5), 0.0, f_lo=5e9)
    result = figures(["flatness", "--receive", "--signal", "rx_i", "--amp", "0.01",
                      "--ref", f"{reference}:2e9:200e6",
                      "--point", f"rx_low={low}:1e8:1e7",
                      "--point", f"rx_high={high}:5e9:200e6"], capsys)
    assert result["rx_gain_ref_db"] == pytest.approx(-3, abs=0.05)
    assert result["rx_low"] == pytest.approx(1, abs=0.05)
    assert result["rx_high"] == pytest.approx(-2.5, abs=0.05)


def test_flatness_point_with_dead_q_pins(tmp_path, capsys):
    reference = rx_record(tmp_path / "ref.txt", SOURCE * db_to_ratio(-3), 0.0)
    time = time_points(3 / F_BB, 15e9)
    rx_i, _ = quadrature(time, SOURCE * db_to_ratio(-4), 0.0)
    dead = write_record(tmp_path / "dead.txt", time, rx_i, np.zeros_like(rx_i), names=RX_NAMES)
    healthy = rx_record(tmp_path / "healthy.txt", SOURCE * db_to_ratio(-4),
                        SOURCE * db_to_ratio(-4 - 60), f_lo=5e9)
    result = figures(["flatness", "--receive", "--signal", "rx_i", "--amp", "0.01",
                      "--ref", f"{reference}:2e9:200e6",
                      "--point", f"rx_high={dead}:5e9:200e6",
                      "--image", f"rx_image_dead={dead}:5e9:200e6",
                      "--image", f"rx_image_healthy={healthy}:5e9:200e6"], capsys)

    # the I pair alone reads the same whether or not Q is alive
    assert result["rx_high"] == pytest.approx(-1, abs=0.05)
    assert result["rx_image_dead"] == pytest.approx(0, abs=0.05)
    assert result["rx_image_healthy"] == pytest.approx(-60, abs=0.2)


def test_image_without_receive_is_refused(tmp_path):
    reference = rx_record(tmp_path / "ref.txt", SOURCE, 0.0)
    assert main(["flatness", "--amp", "0.01", "--ref", f"{reference}:2e9:200e6",
                 "--point", f"gain={reference}:2e9:200e6",
                 "--image", f"image={reference}:2e9:200e6"]) != 0


# compression of the receive path through a tanh limiter at the pins

GAIN = 0.7
SATURATION = 0.05


def limited_fundamental(drive):
    """Fundamental of tanh(drive cos x) over drive, by a fine sum."""
    angle = np.linspace(0, 2 * np.pi, 20001)[:-1]
    return 2 * np.mean(np.tanh(drive * np.cos(angle)) * np.cos(angle)) / drive


def receive_steps(tmp_path, levels):
    drive_1db = brentq(lambda d: limited_fundamental(d) - db_to_ratio(-1), 0.1, 3, xtol=1e-12)
    point = drive_1db * SATURATION / GAIN
    time = time_points(3 / F_BB, 3 * F_LO)
    result = []
    for number, level in enumerate(levels):
        amplitude = point * db_to_ratio(level)
        phase = 2 * np.pi * F_BB * time + 0.4
        rx_i = SATURATION * np.tanh(GAIN * amplitude * np.cos(phase) / SATURATION)
        rx_q = SATURATION * np.tanh(GAIN * amplitude * np.sin(phase) / SATURATION)
        path = write_record(tmp_path / f"step_{number}.txt", time, rx_i, rx_q, names=RX_NAMES)
        result.append((amplitude, path))
    available = 20 * math.log10(point) - 10 * math.log10(800) + 30
    return result, available


@pytest.mark.parametrize("order", [1, -1])
def test_receive_point_as_available_power(tmp_path, capsys, order):
    levels = [-20.25, -12.25, -6.25, -3.25, -2.25, -1.25, -0.25, 0.75, 1.75][::order]
    steps, available = receive_steps(tmp_path, levels)
    arguments = ["compression", "--receive", "--signal", "rx_i", "--f-lo", "2e9",
                 "--f-bb", "200e6", "--periods", "2"]
    for amplitude, path in steps:
        arguments += ["--step", f"{amplitude!r}:{path}"]
    result = figures(arguments, capsys)
    assert list(result) == ["rx_ip1db_dbm", "rx_gain_ss_db"]
    assert result["rx_gain_ss_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert result["rx_ip1db_dbm"] == pytest.approx(available, abs=0.1)


# loopback through a pad

def test_loopback_known_ratios(tmp_path, capsys):
    time = time_points(3 / F_BB, 3 * (F_LO + F_BB))
    out = tone(time, F_LO + F_BB, SOURCE * db_to_ratio(12), 0.3)
    rf = tone(time, F_LO + F_BB, SOURCE * db_to_ratio(12 - 14.1), 0.9)
    rx_i, rx_q = quadrature(time, SOURCE * db_to_ratio(12 - 14.1 - 3), 0.0)
    path = write_record(tmp_path / "loop.txt", time, out, rf, rx_i, rx_q,
                        names=("time", "out", "rf", "rx_i", "rx_q"))
    result = figures(["loopback", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                      "--amp", "0.01"], capsys)
    assert result["loopback_db"] == pytest.approx(-5.1, abs=0.05)
    assert result["pad_db"] == pytest.approx(-14.1, abs=0.05)
    assert result["tx_loaded_db"] == pytest.approx(12, abs=0.05)


def test_loopback_without_pad_column_fails(tmp_path, capsys):
    time = time_points(3 / F_BB, 3 * F_LO)
    rx_i, rx_q = quadrature(time, SOURCE, 0.0)
    path = write_record(tmp_path / "loop.txt", time, rx_i, rx_i, rx_q,
                        names=("time", "out", "rx_i", "rx_q"))
    assert main(["loopback", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                 "--amp", "0.01"]) == 1
    assert "'rf'" in capsys.readouterr().err
