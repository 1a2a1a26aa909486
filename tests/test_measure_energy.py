from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.energy import energy_pj_per_bit
from measure.rawfile import read_raw

CASES = Path(__file__).parent / "cases" / "measure"
NS = 1e-9


def test_two_constant_supplies():
    t = np.linspace(0, 10 * NS, 101)
    supplies = [("vcc", 2.5, np.full(t.size, 10e-3)), ("vdd", 1.2, np.full(t.size, 5e-3))]
    assert energy_pj_per_bit(t, supplies, 2 * NS, 8 * NS, 10e9) == pytest.approx(3.1)


def test_window_ends_between_samples():
    t = np.arange(0, 4.05 * NS, 0.3 * NS)
    current = 1e-3 * t / NS
    assert energy_pj_per_bit(t, [("vdd", 1.0, current)], 1 * NS, 3 * NS, 10e9) == pytest.approx(0.2)


def test_supply_voltage_waveform():
    t = np.linspace(0, 1 * NS, 11)
    voltage = np.where(t < 0.5 * NS, 1.0, 2.0)
    energy = energy_pj_per_bit(t, [("vdd", voltage, np.full(t.size, 1e-3))], 0, 0.4 * NS, 1e9)
    assert energy == pytest.approx(1.0)


def test_ngspice_source_current_sign(measure_raws):
    raw = read_raw(measure_raws / "rc.raw")
    t = raw.time
    current = raw.vector("i(vin)")

    # 1 V across 2 kohm once the input has settled high
    supplies = [("vin", raw.vector("v(in)"), -current)]
    assert energy_pj_per_bit(t, supplies, 4.5 * NS, 5 * NS, 10e9) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(MeasureError, match="into the circuit"):
        energy_pj_per_bit(t, [("vin", raw.vector("v(in)"), current)], 4.5 * NS, 5 * NS, 10e9)


@pytest.mark.parametrize(
    "start, stop, rate, current, message",
    [
        (-1 * NS, 5 * NS, 10e9, 1e-3, "window"),
        (2 * NS, 11 * NS, 10e9, 1e-3, "window"),
        (5 * NS, 2 * NS, 10e9, 1e-3, "window"),
        (2 * NS, 5 * NS, 0, 1e-3, "bit rate"),
        (2 * NS, 5 * NS, 10e9, np.nan, "NaN"),
    ],
)
def test_bad_input(start, stop, rate, current, message):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError, match=message):
        energy_pj_per_bit(t, [("vdd", 1.2, np.full(t.size, current))], start, stop, rate)


def test_current_of_wrong_length_and_no_supplies():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError, match="vdd"):
        energy_pj_per_bit(t, [("vdd", 1.2, np.ones(10))], 2 * NS, 5 * NS, 10e9)
    with pytest.raises(MeasureError, match="no supplies"):
        energy_pj_per_bit(t, [], 2 * NS, 5 * NS, 10e9)
