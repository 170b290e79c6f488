"""Reading and checking ngspice wrdata records."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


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
    lines = path.read_text(errors="replace").splitlines()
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
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} of {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} does not parse") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)

    # time axis
    if len(rows) < 2:
        raise MeasurementError(f"{path}: holds no data")
    table = np.array(rows)
    time = table[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        raise MeasurementError(f"{path}: time does not increase at line {steps[0] + 3}")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    return Record(str(path), time, table[:, column], columns)
