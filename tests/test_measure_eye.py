import numpy as np
import pytest

from measure import MeasureError
from measure.eye import eye_height, worst


def test_open_eye():
    values = [0.30, -0.10, 0.20, -0.22, 0.25]
    bits = [1, 0, 1, 0, 1]
    assert eye_height(values, bits) == pytest.approx(0.30)


def test_closed_eye_is_negative():
    assert eye_height([0.05, 0.10, -0.02], [1, 0, 0]) == pytest.approx(-0.05)


def test_inverted_bits_close_the_eye():
    values = np.array([0.3, -0.1, 0.2, -0.2])
    bits = np.array([1, 0, 1, 0])
    assert eye_height(values, 1 - bits) == pytest.approx(-0.5)


@pytest.mark.parametrize(
    "values, bits, message",
    [
        ([0.1, 0.2], [1, 1], "both bit values"),
        ([0.1, 0.2], [0, 0], "both bit values"),
        ([0.1, 0.2], [1, 2], "0 or 1"),
        ([0.1, 0.2, 0.3], [1, 0], "equal length"),
        ([0.1, np.nan], [1, 0], "NaN"),
    ],
)
def test_eye_rejects_bad_input(values, bits, message):
    with pytest.raises(MeasureError, match=message):
        eye_height(values, bits)


def test_worst_in_both_orders():
    assert worst({"even": 0.12, "odd": 0.08}) == (0.08, "odd")
    assert worst({"even": 0.08, "odd": 0.12}) == (0.08, "even")
    assert worst([("odd", 0.12), ("even", 0.08)]) == (0.08, "even")
    assert worst([("odd", -0.03), ("even", 0.08)]) == (-0.03, "odd")


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="no values"):
        worst({})
    with pytest.raises(MeasureError, match="odd"):
        worst({"even": 0.1, "odd": float("nan")})
    with pytest.raises(MeasureError, match="odd"):
        worst({"even": 0.1, "odd": None})
