import math

import pytest

from record import MeasurementError
from worst import worst


@pytest.mark.parametrize("values", [[1.5, 3.0], [3.0, 1.5]])
def test_highest_is_worst(values):
    assert worst(values) == 3.0


@pytest.mark.parametrize("values", [[-7.0, -2.5], [-2.5, -7.0]])
def test_lowest_is_worst(values):
    assert worst(values, high_is_worse=False) == -7.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan, 1.0]])
def test_no_pick_without_clean_values(values):
    with pytest.raises(MeasurementError):
        worst(values)
