"""Measurements on the lane's simulation results."""


class MeasureError(Exception):
    """An input that cannot be measured: missing, garbled or out of range."""
