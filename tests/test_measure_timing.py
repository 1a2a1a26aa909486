import numpy as np
import pytest

from measure import MeasureError
from measure.timing import crossings, edge_times_20_80, sample


def sine():
    t = np.linspace(0, 2e-9, 2001)
    return t, np.sin(2 * np.pi * 1e9 * t)


def clock(rise, fall, period=200e-12, cycles=4, step=1e-12):
    """0 to 1 V trapezoid clock with linear edges, starting low."""
    t = np.arange(0, cycles * period + step / 2, step)
    phase = np.mod(t, period)
    high = period / 2
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase >= high, np.clip(1 - (phase - high) / fall, 0, 1), v)
    return t, v


# crossings

def test_crossings_of_a_sine_by_direction():
    t, v = sine()
    rising = crossings(t, v, 0.5, +1)
    falling = crossings(t, v, 0.5, -1)
    assert rising == pytest.approx([1 / 12 * 1e-9, 13 / 12 * 1e-9], abs=1e-13)
    assert falling == pytest.approx([5 / 12 * 1e-9, 17 / 12 * 1e-9], abs=1e-13)
    assert crossings(t, v, 0.5, 0) == pytest.approx(np.sort(np.concatenate([rising, falling])))


def test_crossing_interpolates_between_samples():
    assert crossings([0, 1, 2], [0, 2, 0], 0.5, +1) == pytest.approx([0.25])
    assert crossings([0, 1, 2], [0, 2, 0], 0.5, -1) == pytest.approx([1.75])


def test_crossings_alternate_when_a_sample_touches_the_level():
    times = crossings([0, 1, 2, 3], [0, 1, 0, 1], 1.0, 0)
    assert times == pytest.approx([1, 1, 3])


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, 2)
    with pytest.raises(MeasureError, match="NaN"):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5, 1)
    with pytest.raises(MeasureError, match="not increasing"):
        crossings([0, 1, 1], [0, 1, 0], 0.5, 1)
    with pytest.raises(MeasureError, match="equal length"):
        crossings([0, 1, 2], [0, 1], 0.5, 1)


# 20 % to 80 % edges

def test_edge_times_of_a_clock():
    t, v = clock(rise=30e-12, fall=50e-12)
    rising = edge_times_20_80(t, v, 0, 1, +1)
    falling = edge_times_20_80(t, v, 0, 1, -1)
    assert rising == pytest.approx([18e-12] * 4, abs=1e-15)
    assert falling == pytest.approx([30e-12] * 4, abs=1e-15)
    assert len(edge_times_20_80(t, v, 0, 1, 0)) == 8


def test_edge_levels_scale_with_swing():
    t, v = clock(rise=30e-12, fall=30e-12)
    assert edge_times_20_80(t, 1.3 + 0.2 * v, 1.3, 1.5, +1) == pytest.approx([18e-12] * 4, abs=1e-15)


def test_partial_and_runt_edges_are_not_counted():
    t = np.array([0, 10, 20, 30, 40, 50, 60, 70]) * 1e-12
    v = np.array([0.5, 1, 0, 0.5, 0, 0, 1, 1])
    assert edge_times_20_80(t, v, 0, 1, +1) == pytest.approx([6e-12])
    assert edge_times_20_80(t, v, 0, 1, -1) == pytest.approx([6e-12])


def test_edge_levels_must_increase():
    t, v = clock(rise=30e-12, fall=30e-12)
    with pytest.raises(MeasureError, match="not increasing"):
        edge_times_20_80(t, v, 1, 0, +1)


# sampling

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert sample(t, v, [0.25e-9, 1.5e-9, 2e-9]) == pytest.approx([0.25, 0.0, -1.0])


def test_sample_outside_the_waveform_fails():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample(t, [0, 1], [0.5e-9, 1.1e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample(t, [0, 1], [-1e-12])
