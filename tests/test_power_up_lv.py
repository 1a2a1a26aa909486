from pathlib import Path

import numpy as np
import pytest

from conftest import post_folder, run_post_script
from test_lane_bench import write_ascii_raw

ROOT = Path(__file__).resolve().parents[1]

DECK = """* power-up case
.include cells.spice
xinv out in vdd 0 inverter
xbig a b 0 0 sg13_hv_nmos w=1u l=0.5u
.end
"""
CELLS = """.subckt inverter out in vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter
"""


def ramp(path, vdd, node_in, node_out):
    t = np.linspace(0, 1e-6, 5)
    write_ascii_raw(path, {"time": t, "v(vdd)": vdd * np.ones(5), "v(in)": node_in, "v(out)": node_out,
                           "v(a)": np.full(5, 2.5), "v(b)": np.zeros(5)})


def operating_point(path, node_out):
    write_ascii_raw(path, {"time": np.zeros(1), "v(vdd)": np.full(1, 1.2), "v(in)": np.zeros(1),
                           "v(out)": np.full(1, node_out), "v(a)": np.full(1, 2.5), "v(b)": np.zeros(1)})


def run(folder):
    return run_post_script("power_up_lv.py", folder)


@pytest.fixture
def folder(tmp_path):
    return post_folder(tmp_path, DECK, CELLS)


def test_the_highest_lv_voltage_of_both_ramps_is_printed(folder):
    # the output kicked 0.15 V below ground while vdd is 1.2 V: 1.35 V across the PMOS alone
    ramp(folder / "power_up_vcc.raw", 1.2, np.zeros(5), np.array([1.2, 1.2, -0.15, 1.2, 1.2]))
    ramp(folder / "power_up_vdd.raw", 1.2, np.zeros(5), np.full(5, 1.2))
    operating_point(folder / "power_up_iref_off.raw", 1.25)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert "lv_max_v = 1.3500" in done.stdout
    # the operating point with IREF absent is its own figure
    assert "lv_max_v_iref_off = 1.2500" in done.stdout
    assert "xinv.xp" in done.stdout and "vcc ramp" in done.stdout
    # the hv device sees 2.5 V and is not counted


def test_the_worse_ramp_wins_in_either_order(folder):
    ramp(folder / "power_up_vcc.raw", 1.2, np.zeros(5), np.full(5, 1.2))
    ramp(folder / "power_up_vdd.raw", 1.2, np.zeros(5), np.array([1.2, 1.2, -0.15, 1.2, 1.2]))
    operating_point(folder / "power_up_iref_off.raw", 1.2)
    done = run(folder)
    assert "lv_max_v = 1.3500" in done.stdout and "vdd ramp" in done.stdout


def test_a_missing_ramp_or_operating_point_fails(folder):
    ramp(folder / "power_up_vcc.raw", 1.2, np.zeros(5), np.full(5, 1.2))
    operating_point(folder / "power_up_iref_off.raw", 1.2)
    done = run(folder)
    assert done.returncode == 1
    assert "power_up_vdd.raw" in done.stderr
    assert "lv_max_v" not in done.stdout
    ramp(folder / "power_up_vdd.raw", 1.2, np.zeros(5), np.full(5, 1.2))
    (folder / "power_up_iref_off.raw").unlink()
    done = run(folder)
    assert done.returncode == 1 and "power_up_iref_off.raw" in done.stderr


def test_the_lv_devices_of_an_extracted_cell_are_checked(tmp_path):
    flat = """* inverter, extracted by Magic
.subckt inverter out in vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 out in vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 out in 5.1e-16
Cw1 net_0_0 vss 1.2e-17
Rfloat0 net_0_0 0 1e15
.ends inverter
"""
    folder = post_folder(tmp_path, DECK, flat)
    ramp(folder / "power_up_vcc.raw", 1.2, np.zeros(5), np.array([1.2, 1.2, -0.15, 1.2, 1.2]))
    ramp(folder / "power_up_vdd.raw", 1.2, np.zeros(5), np.full(5, 1.2))
    operating_point(folder / "power_up_iref_off.raw", 1.2)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert "2 lv devices" in done.stdout and "xinv.x1" in done.stdout
    assert "lv_max_v = 1.3500" in done.stdout
