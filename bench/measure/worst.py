"""Worst-case pick shared by every measurement."""

import math

from record import MeasurementError


def worst(values, high_is_worse=True):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("nothing to pick a worst case from")
    if any(math.isnan(value) for value in values):
        raise MeasurementError("NaN among the values to pick a worst case from")
    return max(values) if high_is_worse else min(values)
