"""Synthesized upconverter output records in the ngspice wrdata layout.

Run as a script, it writes one record per subcommand into a folder.
"""

import sys
from pathlib import Path

import numpy as np


def time_points(stop, highest, seed=1):
    """Uneven time steps, as in a transient run, of at least 40 points per period of highest."""
    largest = 1 / (40 * highest)
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * largest, largest, int(stop / (0.4 * largest)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone(time, frequency, amplitude, phase):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def upconverted(time, f_lo, f_bb, wanted, image=0.0, leak=0.0, third=0.0, swap=False):
    """Wanted sideband with image, LO feedthrough and the 3 f_lo - f_bb product.

    swap flips the sign of Q, so the wanted tone and its image trade places.
    """
    upper, lower = (image, wanted) if swap else (wanted, image)
    return (tone(time, f_lo + f_bb, upper, 0.3) + tone(time, f_lo - f_bb, lower, 1.1)
            + tone(time, f_lo, leak, 2.0) + tone(time, 3 * f_lo - f_bb, third, 0.7))


def baseband(time, f_bb, amplitude, conjugate=False, leak=0.0, f_lo=1e9):
    """Receive baseband I and Q of a tone turning at +f_bb, or at -f_bb if conjugate.

    leak adds LO feedthrough of that amplitude to both channels.
    """
    sign = -1 if conjugate else 1
    return (tone(time, f_bb, amplitude, 0.4) + tone(time, f_lo, leak, 1.3),
            tone(time, f_bb, amplitude, 0.4 - sign * np.pi / 2) + tone(time, f_lo, leak, 2.9))


def limited(time, f_lo, f_bb, amplitude, gain, saturation):
    """Single-sideband output through a tanh limiter."""
    return saturation * np.tanh(tone(time, f_lo + f_bb, gain * amplitude, 0.3) / saturation)


def rising(time, start, tau):
    return np.where(time < start, 0.0, 1 - np.exp(-np.clip(time - start, 0, None) / tau))


def write_record(path, time, *signals, names=("time", "out")):
    np.savetxt(path, np.column_stack([time, *signals]), fmt="%.8e",
               header=" ".join(names), comments="")
    return path


def write_wrdata(path, time, *signals, names=("time", "out"), digits=8):
    """A record laid out as ngspice's wrdata writes it, with digits as its numdgt."""
    width = digits + 7
    lines = ["".join(f" {name:<{width}}" for name in names)]
    for row in np.column_stack([time, *signals]):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def crowded(time, index, gap):
    """time with a point added gap after time[index], as a breakpoint can leave."""
    return np.insert(time, index + 1, time[index] + gap)


def db_to_ratio(level):
    return 10 ** (level / 20)


def examples(folder):
    """One record set per subcommand, all at 10 dB gain for a 10 mV input."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    amplitude = 0.01
    wanted = amplitude * db_to_ratio(10)

    # tones and flatness
    for name, f_lo, f_bb, gain in (("tones_2g", 2e9, 200e6, 10), ("tones_100m", 100e6, 10e6, 10.5),
                                   ("tones_5g", 5e9, 200e6, 7), ("tones_6g", 6e9, 200e6, 5.5)):
        time = time_points(4 / f_bb, 3 * f_lo)
        level = amplitude * db_to_ratio(gain)
        write_record(folder / f"{name}.txt", time,
                     upconverted(time, f_lo, f_bb, level, level / 31.6, level / 100, level / 3.16))

    # compression steps
    time = time_points(10e-9, 6.6e9)
    for step in range(-20, 14, 2):
        level = 0.02 * db_to_ratio(step)
        write_record(folder / f"step_{step + 20:02d}.txt", time,
                     limited(time, 2e9, 200e6, level, 3.16, 0.3))

    # transmit
    time = time_points(400e-9, 3e9)
    write_record(folder / "transmit.txt", time,
                 rising(time, 40e-9, 10e-9) * upconverted(time, 1e9, 20e6, wanted, third=wanted / 3.16))


if __name__ == "__main__":
    examples(sys.argv[1])
