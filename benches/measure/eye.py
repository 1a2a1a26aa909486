"""Vertical eye opening at the sampling instants."""

import numpy as np

from . import MeasureError


def eye_height(values, bits):
    """Lowest sample of the ones minus the highest sample of the zeros (negative when closed)."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or bits.shape != values.shape:
        raise MeasureError("eye samples and bits must be 1-D of equal length")
    if not np.isfinite(values).all():
        raise MeasureError("eye samples hold NaN or infinity")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if not (ones.size and zeros.size):
        raise MeasureError(f"eye needs both bit values ({ones.size} ones, {zeros.size} zeros)")
    return float(ones.min() - zeros.max())


def worst(named_values):
    """Smallest value and its name, from a mapping or (name, value) pairs."""
    items = list(named_values.items() if hasattr(named_values, "items") else named_values)
    if not items:
        raise MeasureError("no values to pick the worst from")
    for name, value in items:
        if not isinstance(value, (int, float, np.number)) or not np.isfinite(value):
            raise MeasureError(f"value of '{name}' is {value!r}")
    name, value = min(items, key=lambda item: item[1])
    return value, name
