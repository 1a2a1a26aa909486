from itertools import combinations
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.devices import max_device_voltage
from measure.netlist import Device, devices
from measure.rawfile import read_raw

CASES = Path(__file__).parent / "cases" / "measure"


def write_raw(path, vectors):
    """Binary transient raw file in ngspice's layout."""
    names = ["time"] + list(vectors)
    data = np.column_stack([np.arange(len(next(iter(vectors.values())))) * 1e-12] + list(vectors.values()))
    lines = [
        "Title: device voltage case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        data.astype("<f8").tofile(stream)
    return read_raw(path)


def mos(path, d, g, s, b):
    return Device(path, "sg13_lv_nmos", {"d": d, "g": g, "s": s, "b": b})


@pytest.fixture
def raw(tmp_path):
    return write_raw(tmp_path / "case.raw", {
        "v(a)": np.array([0.0, 1.0, 0.2]),
        "v(b)": np.array([0.0, 0.0, 0.1]),
        "v(c)": np.array([1.2, 1.2, 1.2]),
        "v(e)": np.array([0.0, -0.3, 0.0]),
    })


def test_worst_device_and_pair_in_both_orders(raw):
    first = mos("xm1", "a", "b", "0", "0")
    second = mos("xm2", "a", "e", "b", "c")
    assert max_device_voltage(raw, [first, second]) == pytest.approx((1.5, "xm2", "g-b"))
    assert max_device_voltage(raw, [second, first]) == pytest.approx((1.5, "xm2", "g-b"))

    third = mos("xm3", "c", "e", "0", "0")
    assert max_device_voltage(raw, [third, first]) == pytest.approx((1.5, "xm3", "d-g"))
    assert max_device_voltage(raw, [first, third]) == pytest.approx((1.5, "xm3", "d-g"))


def test_ground_terminal_is_zero(raw):
    assert max_device_voltage(raw, [mos("xm1", "b", "b", "a", "b")]) == pytest.approx((1.0, "xm1", "d-s"))
    assert max_device_voltage(raw, [mos("xm1", "0", "0", "a", "0")]) == pytest.approx((1.0, "xm1", "d-s"))


def test_hierarchy_case_against_its_vectors(measure_raws):
    raw = read_raw(measure_raws / "hier.raw")
    top = [line for line in (CASES / "hier.sp").read_text().splitlines()
           if line.lower().startswith(("x", ".global"))]
    found = devices((CASES / "hier_cells.sp").read_text(), top, ["sg13_lv_nmos", "sg13_lv_pmos"])

    def node(name):
        return np.zeros(raw.points) if name == "0" else raw.vector(f"v({name})")

    expected = max(
        (np.abs(node(device.terminals[a]) - node(device.terminals[b])).max(), device.path, f"{a}-{b}")
        for device in found
        for a, b in combinations(device.terminals, 2)
    )
    assert max_device_voltage(raw, found) == pytest.approx(expected)
    assert 1.1 < expected[0] < 1.4


def test_missing_node_and_no_devices(raw):
    with pytest.raises(MeasureError, match=r"no vector 'v\(x\.n7\)' for device xm1"):
        max_device_voltage(raw, [mos("xm1", "x.n7", "a", "0", "0")])
    with pytest.raises(MeasureError, match="no devices"):
        max_device_voltage(raw, [])
