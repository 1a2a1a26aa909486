import pytest

from measure import MeasureError
from measure.margins import capture_margins

NS = 1e-9


def test_setup_and_hold():
    changes = [1.5 * NS, 4.9 * NS, 8.0 * NS, 11.2 * NS]
    captures = [3.2 * NS, 6.4 * NS, 9.6 * NS]
    setup, hold = capture_margins(changes, captures)
    assert setup == pytest.approx(1.5 * NS)
    assert hold == pytest.approx(1.6 * NS)


def test_changes_of_several_outputs_in_any_order():
    changes = [11.2, 4.9, 1.5, 8.0, 1.9, 4.8, 6.5]
    setup, hold = capture_margins([change * NS for change in changes], [3.2 * NS, 6.4 * NS, 9.6 * NS])
    assert setup == pytest.approx(1.3 * NS)
    assert hold == pytest.approx(0.1 * NS)


def test_change_at_the_capture_leaves_no_setup():
    assert capture_margins([1.0, 2.0, 3.0], [2.0]) == (0.0, 1.0)


def test_missing_data_around_a_capture():
    with pytest.raises(MeasureError, match="before"):
        capture_margins([4.0, 8.0], [3.0, 6.0])
    with pytest.raises(MeasureError, match="after"):
        capture_margins([1.0, 4.0], [3.0, 6.0])
    with pytest.raises(MeasureError, match="before"):
        capture_margins([], [3.0])
    with pytest.raises(MeasureError, match="at least one capture"):
        capture_margins([1.0, 2.0], [])
