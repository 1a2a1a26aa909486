from pathlib import Path

import pytest

from measure import MeasureError
from measure.netlist import devices
from measure.rawfile import read_raw

CASES = Path(__file__).parent / "cases" / "measure"
MOS = ["sg13_lv_nmos", "sg13_lv_pmos"]

CELLS = """
.subckt inner a b vdd
xm1 a n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2 n1 b gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends
.subckt outer p q vdd
xi1 p mid vdd inner
xi2 mid q vdd inner
xc1 mid vbias cparasitic c=1f
.ends
"""


def top_lines():
    return [line for line in (CASES / "hier.sp").read_text().splitlines()
            if line.lower().startswith(("x", ".global"))]


def test_hierarchy_as_ngspice_names_it(measure_raws):
    found = devices((CASES / "hier_cells.sp").read_text(), top_lines(), MOS)
    assert [(device.path, device.model, device.terminals) for device in found] == [
        ("xlane.xdmx3.xm4", "sg13_lv_nmos", {"d": "xlane.xdmx3.n7", "g": "in", "s": "0", "b": "0"}),
        ("xlane.xdmx3.xm5", "sg13_lv_pmos", {"d": "xlane.xdmx3.n7", "g": "in", "s": "vdd", "b": "gvdd"}),
        ("xlane.xdmx4.xm4", "sg13_lv_nmos", {"d": "xlane.xdmx4.n7", "g": "xlane.mid", "s": "0", "b": "0"}),
        ("xlane.xdmx4.xm5", "sg13_lv_pmos", {"d": "xlane.xdmx4.n7", "g": "xlane.mid", "s": "vdd", "b": "gvdd"}),
    ]

    # every node is a vector of the raw file that ngspice wrote for the same deck
    raw = read_raw(measure_raws / "hier.raw")
    for device in found:
        for node in device.terminals.values():
            assert node == "0" or f"v({node})" in raw


def test_model_selection_and_deeper_ports():
    found = devices(CELLS, ["xtop in out vdd outer"], ["sg13_lv_nmos"])
    assert [device.path for device in found] == ["xtop.xi1.xm2", "xtop.xi2.xm2"]
    assert found[0].terminals == {"d": "xtop.xi1.n1", "g": "xtop.mid", "s": "0", "b": "0"}
    assert found[1].terminals["g"] == "out"


def test_globals_keep_their_name():
    text = ".global vbias\n" + CELLS.replace("xm1 a n1 vdd vdd", "xm1 a n1 vdd vbias")
    found = devices(text, ["xtop in out vdd outer"], ["sg13_lv_pmos"])
    assert found[0].terminals["b"] == "vbias"


@pytest.mark.parametrize(
    "text, top, models, message",
    [
        (CELLS, ["xtop in out vdd nosuch"], MOS, "unknown subcircuit 'nosuch'"),
        (CELLS, ["xtop in out outer"], MOS, "2 nodes to 'outer', which has 3 ports"),
        (CELLS.replace("vdd vdd sg13_lv_pmos", "vdd sg13_lv_pmos"), ["xtop in out vdd outer"], MOS,
         "3 nodes to 'sg13_lv_pmos'"),
        (CELLS, ["xtop in out vdd outer"], ["nokit"], "unknown kit model: nokit"),
        (CELLS + "7abc d e\n", ["xtop in out vdd outer"], MOS, "line 11: line does not parse"),
        (CELLS.replace("w=1u l=0.13u\nxm2", "w={1u l=0.13u\nxm2"), ["xtop in out vdd outer"], MOS,
         "unbalanced"),
        (CELLS.replace(".ends\n.subckt outer", ".subckt outer"), ["xtop in out vdd outer"], MOS,
         "nested"),
        (CELLS.rstrip()[:-len(".ends")], ["xtop in out vdd outer"], MOS, "has no .ends"),
        (CELLS + ".ends\n", ["xtop in out vdd outer"], MOS, "does not close"),
        (CELLS + "r1 a b 1k\n", ["xtop in out vdd outer"], MOS, "outside a subcircuit"),
        (CELLS + ".include other.sp\n", ["xtop in out vdd outer"], MOS, "unsupported control line"),
        ("+ w=1u\n" + CELLS, ["xtop in out vdd outer"], MOS, "continuation"),
        (CELLS.replace("xi1 p mid vdd inner", "xi1 p w=1u mid vdd inner"), ["xtop in out vdd outer"], MOS,
         "follows the parameters"),
        (CELLS.replace(".subckt inner", ".subckt outer"), ["xtop in out vdd outer"], MOS, "defined twice"),
        (CELLS.replace("outer p q vdd", "outer p q vdd\nxloop p q vdd outer"), ["xtop in out vdd outer"], MOS,
         "contains itself"),
        (CELLS, "xtop in out vdd outer", MOS, "list of lines"),
        (CELLS, ["xtop in w=1u"], MOS, "lacks nodes"),
    ],
)
def test_bad_netlists_fail(text, top, models, message):
    with pytest.raises(MeasureError, match=message):
        devices(text, top, models)
