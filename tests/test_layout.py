"""The dfe layout scripts: their refusals of bad input, and the wire-load table's reading of an extraction."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wire_loads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_dfe_refuses_a_missing_or_wrong_output(tmp_path):
    for arguments in ((), (tmp_path / "dfe.oas",), (tmp_path / "a.gds", tmp_path / "b.gds")):
        done = run("dfe.py", *arguments)
        assert done.returncode != 0
        assert "usage: layout/dfe.py OUT.gds" in done.stderr
    assert not list(tmp_path.iterdir())


def test_wire_loads_reads_every_coupling_capacitor():
    total, to_ground = wire_loads.wiring(CASES / "small_extraction.spice")
    assert total["fbp"] == pytest.approx(3.5e-15)
    assert to_ground["fbp"] == pytest.approx(2.0e-15)
    assert total["VSS"] == pytest.approx(2.0e-15 + 1.0e-15)


def test_wire_loads_table_names_every_estimated_net():
    done = run("wire_loads.py", CASES / "small_extraction.spice")
    assert done.returncode != 0
    assert "names no capacitance on itape" in done.stderr


def test_wire_loads_refuses_an_unread_line(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text("* extraction\nCw0 fbp VSS\n")
    done = run("wire_loads.py", netlist)
    assert done.returncode != 0
    assert "unread capacitor line" in done.stderr


def test_wire_loads_refuses_a_missing_netlist(tmp_path):
    done = run("wire_loads.py", tmp_path / "none.spice")
    assert done.returncode != 0
    assert "no extracted netlist" in done.stderr


def test_plot_refuses_a_missing_gds(tmp_path):
    done = run("plot.py", tmp_path / "none.gds", tmp_path / "plot.png")
    assert done.returncode != 0
    assert "no GDS" in done.stderr
    assert not (tmp_path / "plot.png").exists()


def test_wire_must_be_manhattan():
    import kit
    cell = kit.Layout().cell("probe")
    with pytest.raises(ValueError, match="not Manhattan"):
        cell.wire("Metal2", [(0, 0), (1000, 1000)], 200)
