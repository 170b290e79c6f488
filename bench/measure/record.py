"""Reading and checking ngspice wrdata records."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# as wrdata prints a number: sign, one digit, the fraction and the exponent
NUMBER = re.compile(r"[-+]?[0-9]\.([0-9]+)e[-+][0-9]{2,3}")


class MeasurementError(Exception):
    """A record or a result that cannot be trusted."""


@dataclass
class Record:
    path: str
    time: np.ndarray
    values: np.ndarray
    columns: dict

    def require(self, start, stop):
        """Fail unless the record covers start to stop."""
        slack = 1e-6 * (stop - start)
        if stop > self.time[-1] + slack:
            raise MeasurementError(
                f"{self.path}: truncated, ends at {self.time[-1] * 1e9:.3f} ns "
                f"but {stop * 1e9:.3f} ns is needed")
        if start < self.time[0] - slack:
            raise MeasurementError(
                f"{self.path}: shorter than the window, starts at "
                f"{self.time[0] * 1e9:.3f} ns but {start * 1e9:.3f} ns is needed")


def read_record(path, signal="out"):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasurementError(f"{path}: empty record")

    # header
    names = lines[0].split()
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not time")
    if signal not in names:
        raise MeasurementError(f"{path}: no column {signal!r} (has {' '.join(names)})")
    column = names.index(signal)

    # rows
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: cut off in line {len(lines)}")
    rows = []
    digits = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} of {len(names)} columns")
        shapes = [NUMBER.fullmatch(field) for field in fields]
        if not all(shapes):
            raise MeasurementError(f"{path}: line {number} does not parse")
        digits = digits or len(shapes[0].group(1))
        if any(len(shape.group(1)) != digits for shape in shapes):
            raise MeasurementError(f"{path}: line {number} has a number cut short")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)

    # time axis
    if len(rows) < 2:
        raise MeasurementError(f"{path}: holds no data")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    backwards = np.flatnonzero(steps < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: time goes back at line {backwards[0] + 3}")

    # A time printed twice with the same values is one point written twice, so it is
    # dropped. The same time with other values is two points the print could not tell
    # apart, and nothing downstream can order them.
    repeats = np.flatnonzero(steps == 0)
    differing = [index for index in repeats if not np.array_equal(table[index], table[index + 1])]
    if differing:
        raise MeasurementError(
            f"{path}: time repeats with other values at line {differing[0] + 3}")
    table = np.delete(table, repeats + 1, axis=0)
    if len(table) < 2:
        raise MeasurementError(f"{path}: holds no data")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    return Record(str(path), table[:, 0], table[:, column], columns)
