import math

import numpy as np
import pytest

from model import compression_table, conversion, response, settle_time, time_constant
from record import MeasurementError, read_record
from synthesize import db_to_ratio, rising, time_points, tone, write_record

F_LO = 2e9
F_BB = 200e6
AMPLITUDE = 0.01
HELD = np.array([[1e7, 0.5, 0.0], [1e10, 0.5, 0.0]])


def mixer_records(tmp_path, upper, lower, swap=False, stop=3 / F_BB):
    """I and Q termination voltages whose difference holds 2 upper at f_lo + f_bb."""
    time = time_points(stop, 3 * F_LO)
    sign = -1 if swap else 1
    vi = tone(time, F_LO + F_BB, upper, 0.4) + tone(time, F_LO - F_BB, lower, 1.0)
    vq = -sign * tone(time, F_LO + F_BB, upper, 0.4) + tone(time, F_LO - F_BB, lower, 1.0)
    path = write_record(tmp_path / "conversion.txt", time, vi, vq, names=("time", "vi", "vq"))
    return read_record(path, "vi"), read_record(path, "vq")


def test_ideal_commutator_gives_two_over_pi(tmp_path):
    upper = 2 / math.pi * AMPLITUDE * 0.5 / 2
    vi, vq = mixer_records(tmp_path, upper, upper)
    factor = conversion(vi, vq, HELD, F_LO, F_BB, AMPLITUDE, periods=2)
    assert abs(factor) == pytest.approx(2 / math.pi, rel=1e-3)


def test_swapped_q_sign_loses_the_sideband(tmp_path):
    upper = 2 / math.pi * AMPLITUDE * 0.5 / 2
    vi, vq = mixer_records(tmp_path, upper, upper, swap=True)
    factor = conversion(vi, vq, HELD, F_LO, F_BB, AMPLITUDE, periods=2)
    assert abs(factor) < 0.01


def test_conversion_scales_with_held_response(tmp_path):
    upper = 2 / math.pi * AMPLITUDE * 0.5 / 2
    vi, vq = mixer_records(tmp_path, upper, 0)
    halved = HELD * np.array([1, 2, 2])
    assert abs(conversion(vi, vq, halved, F_LO, F_BB, AMPLITUDE, 2)) == pytest.approx(
        1 / math.pi, rel=1e-3)


def test_truncated_conversion_record_fails(tmp_path):
    vi, vq = mixer_records(tmp_path, 1e-3, 1e-3, stop=1.5 / F_BB)
    with pytest.raises(MeasurementError, match="truncated|shorter"):
        conversion(vi, vq, HELD, F_LO, F_BB, AMPLITUDE, periods=2)


def test_response_outside_sweep_fails():
    assert response(HELD, 2e9) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="outside"):
        response(HELD, 2e10)


def amplitude_steps(tmp_path, levels, gain=8.0, saturation=0.6, turn_per_volt=0.2):
    """Output through a tanh limiter with a phase turn that grows with the level."""
    f_rf = 2.2e9
    time = time_points(10e-9, f_rf)
    steps = []
    for level in levels:
        linear = gain * level
        out = tone(time, f_rf, saturation * math.tanh(linear / saturation),
                   turn_per_volt * linear)
        steps.append((level, read_record(write_record(tmp_path / f"amplitude_{level}.txt",
                                                      time, out))))
    return steps


def test_compression_table_follows_limiter(tmp_path):
    rows = compression_table(amplitude_steps(tmp_path, [0.001, 0.05, 0.1]), 2.2e9, periods=22)
    levels, ratios, turns = zip(*rows)
    assert levels == pytest.approx([0.008, 0.4, 0.8], rel=1e-3)
    assert ratios[0] == pytest.approx(1.0)
    assert ratios[2] == pytest.approx(0.6 * math.tanh(0.8 / 0.6) / 0.8, rel=1e-3)
    assert turns[2] == pytest.approx(math.degrees(0.2 * (0.8 - 0.008)), abs=0.01)


def test_compression_steps_in_either_order(tmp_path):
    forward = compression_table(amplitude_steps(tmp_path, [0.001, 0.1]), 2.2e9, 22)
    backward = compression_table(amplitude_steps(tmp_path, [0.1, 0.001]), 2.2e9, 22)
    assert np.array(forward) == pytest.approx(np.array(backward))


def test_compression_needs_two_steps(tmp_path):
    with pytest.raises(MeasurementError):
        compression_table(amplitude_steps(tmp_path, [0.01]), 2.2e9, 22)


def settle_record(tmp_path, stop=130e-9, tau=10e-9):
    f_rf = 1.02e9
    time = time_points(stop, 3 * f_rf)
    out = rising(time, 10e-9, tau) * tone(time, f_rf, 0.05, 0.3)
    return read_record(write_record(tmp_path / "settle.txt", time, out))


def test_settle_time_of_known_rise(tmp_path):
    settle = settle_time(settle_record(tmp_path), 1.02e9, 10e-9, window=20e-9)
    assert settle == pytest.approx(10e-9 * math.log(1 / (1 - db_to_ratio(-1))), abs=2e-9)
    assert time_constant(settle) == pytest.approx(10e-9, rel=0.2)


def test_settle_time_scales_with_tau(tmp_path):
    fast = settle_time(settle_record(tmp_path, tau=5e-9), 1.02e9, 10e-9, window=20e-9)
    slow = settle_time(settle_record(tmp_path, tau=20e-9), 1.02e9, 10e-9, window=20e-9)
    assert slow == pytest.approx(4 * fast, rel=0.15)


def test_settle_without_window_fails(tmp_path):
    with pytest.raises(MeasurementError, match="settled window"):
        settle_time(settle_record(tmp_path, stop=30e-9), 1.02e9, 10e-9, window=20e-9)
