"""Setup and hold margins of data captured by a clock."""

import numpy as np

from . import MeasureError


def capture_margins(change_times, capture_times):
    """Smallest setup and hold (seconds) of the captures: (setup, hold).

    Setup is the time from the last data change at or before a capture, hold the
    time to the first change after it. Changes may come from several outputs in
    any order.
    """
    changes = np.sort(np.asarray(change_times, dtype=float))
    captures = np.asarray(capture_times, dtype=float)
    if changes.ndim != 1 or captures.ndim != 1 or not captures.size:
        raise MeasureError("change and capture times must be 1-D, with at least one capture")
    if not (np.isfinite(changes).all() and np.isfinite(captures).all()):
        raise MeasureError("change or capture times hold NaN or infinity")

    before = np.searchsorted(changes, captures, side="right") - 1
    after = before + 1
    missing = (before < 0) | (after >= changes.size)
    if missing.any():
        raise MeasureError(
            f"capture at {captures[missing][0]:.6g} s has no data change "
            f"{'before' if before[missing][0] < 0 else 'after'} it"
        )
    setup = captures - changes[before]
    hold = changes[after] - captures
    return float(setup.min()), float(hold.min())
