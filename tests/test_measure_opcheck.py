from pathlib import Path

import pytest

from conftest import post_folder, run_post_script
from measure import MeasureError, opcheck

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = {"vbnr": 0.97, "vblr": 0.53, "vcasr": 1.24, "vtermr": 1.66}
COLLECTORS = [("xq1", "c1"), ("xq2", "c2"), ("xq3", "vccpin")]


def running_point(**changes):
    values = dict(REFERENCE, vbn=0.97, vbl=0.53, vcas=1.24, vterm=1.66, c1=2.2, c2=1.4, vccpin=2.375)
    values.update(changes)
    return values


def test_a_good_operating_point_passes():
    assert opcheck.check(running_point(), COLLECTORS, 2.375) == []


def test_the_garbled_slow_corner_point_fails():
    # the source-stepped point once seen at slow_cold: VBN above vcc, VBL above vdd
    faults = opcheck.check(running_point(vbn=3.16, vbl=1.38), COLLECTORS, 2.375)
    assert len(faults) == 2
    assert any("vbn at 3.160 V" in fault for fault in faults)


@pytest.mark.parametrize("line", ["vbn", "vbl", "vcas", "vterm"])
@pytest.mark.parametrize("factor, passes", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_each_line_is_held_within_five_percent_either_way(line, factor, passes):
    values = running_point(**{line: REFERENCE[line + "r"] * factor})
    faults = opcheck.check(values, COLLECTORS, 2.375)
    assert (faults == []) is passes


@pytest.mark.parametrize("volts, passes", [(2.42, True), (-0.04, True), (2.43, False), (-0.06, False)])
def test_collectors_stay_within_the_rails(volts, passes):
    faults = opcheck.check(running_point(c2=volts), COLLECTORS, 2.375)
    assert (faults == []) is passes
    if not passes:
        assert "xq2" in faults[0]


def test_lines_of_a_lane_instance_are_found_by_their_prefix():
    values = running_point()
    values["xlane.vbn"] = values.pop("vbn") * 1.2
    faults = opcheck.check(values, COLLECTORS, 2.375, prefixes=("xlane.",))
    assert faults == [faults[0]] and "xlane.vbn" in faults[0]


def test_the_off_state_wants_vbn_and_vbl_low():
    values = {"vbn": 0.01, "vbl": 0.02, "vcas": 1.24, "c1": 2.375, "c2": 2.375, "vccpin": 2.375}
    assert opcheck.check(values, COLLECTORS, 2.375, "off") == []
    values["vbl"] = 0.2
    faults = opcheck.check(values, COLLECTORS, 2.375, "off")
    assert len(faults) == 1 and "vbl" in faults[0]


def test_what_cannot_be_checked_fails():
    values = running_point()
    with pytest.raises(MeasureError, match="no bias reference"):
        opcheck.check({key: value for key, value in values.items() if key != "vcasr"}, COLLECTORS, 2.375)
    with pytest.raises(MeasureError, match="none of the bias lines"):
        opcheck.check({key: value for key, value in values.items() if key not in opcheck.LINES},
                      COLLECTORS, 2.375)
    with pytest.raises(MeasureError, match="collector node 'c2'"):
        opcheck.check({key: value for key, value in values.items() if key != "c2"}, COLLECTORS, 2.375)
    with pytest.raises(MeasureError, match="no HBT collector"):
        opcheck.check(values, [], 2.375)
    with pytest.raises(MeasureError, match="unknown operating state"):
        opcheck.check(values, COLLECTORS, 2.375, "sleeping")
    with pytest.raises(MeasureError, match="reference bias block is off"):
        opcheck.check(running_point(vbnr=0.0), COLLECTORS, 2.375)


# The post script on a deck's run folder

DECK = """* check case
.include cells.spice
vcc vcc 0 2.5
xq1 c1 b1 0 0 npn13G2
xamp c2 b2 vcc 0 stage
.control
op
write opcheck.raw
.endc
.end
"""
CELLS = """.subckt stage c b vcc vss
xq c b vss vss npn13G2
.ends stage
"""


def write_op_raw(path, values):
    names = ["v(" + name + ")" for name in values]
    lines = ["Title: check case", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.6e}" for value in values.values())]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    return run_post_script("opcheck.py", folder, SIGNOFF_VCC="2.5")


@pytest.fixture
def run_folder(tmp_path):
    return post_folder(tmp_path, DECK, CELLS)


def test_post_passes_a_good_deck(run_folder):
    write_op_raw(run_folder / "opcheck.raw", running_point(c1=2.3, c2=2.0))
    done = run_post(run_folder)
    assert done.returncode == 0, done.stderr
    assert "2 collectors" in done.stdout


def test_post_fails_a_collector_above_its_rail(run_folder):
    write_op_raw(run_folder / "opcheck.raw", running_point(c1=2.3, c2=2.7))
    done = run_post(run_folder)
    assert done.returncode == 1
    assert "xamp.xq" in done.stderr


def test_post_fails_a_deck_that_wrote_no_operating_point(run_folder):
    done = run_post(run_folder)
    assert done.returncode == 1
    assert "opcheck.raw" in done.stderr


def test_post_fails_a_garbled_operating_point(run_folder):
    (run_folder / "opcheck.raw").write_text("Title: check case\nthis is not a raw file\n")
    done = run_post(run_folder)
    assert done.returncode == 1


def test_post_checks_every_plot_of_a_file(run_folder):
    # an off-state file with the starts of two ramps, the second with VBN left high
    good = {"vbn": 0.0, "vbl": 0.0, "c1": 2.5, "c2": 2.5}
    write_op_raw(run_folder / "first.raw", good)
    write_op_raw(run_folder / "second.raw", dict(good, vbn=0.4))
    (run_folder / "opcheck_off.raw").write_bytes((run_folder / "first.raw").read_bytes()
                                                 + (run_folder / "second.raw").read_bytes())
    done = run_post(run_folder)
    assert done.returncode == 1
    assert "plot 2 of 2" in done.stderr and "vbn at 0.400 V" in done.stderr
    (run_folder / "opcheck_off.raw").write_bytes((run_folder / "first.raw").read_bytes() * 2)
    done = run_post(run_folder)
    assert done.returncode == 0, done.stderr
    assert "2 operating points" in done.stdout


# A cell as Magic extracts it: flat, numbered devices, coupling capacitors and a floating piece
EXTRACTED = """* stage, extracted by Magic
.subckt stage c b vcc vss
Xq0 c b net_0_0 vss npn13g2 nx=1
X1 net_0_0 vss vss rppd l=1u w=0.5u b=0
Cw0 c b 4.1e-16
Cw1 net_0_1 vss 1.2e-16
Rfloat0 net_0_1 0 1e15
.ends stage
"""


def test_post_reads_the_collectors_of_an_extracted_cell(tmp_path):
    folder = post_folder(tmp_path, DECK, EXTRACTED)
    write_op_raw(folder / "opcheck.raw", running_point(c1=2.3, c2=2.0))
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    assert "2 collectors" in done.stdout
    write_op_raw(folder / "opcheck.raw", running_point(c1=2.3, c2=2.7))
    done = run_post(folder)
    assert done.returncode == 1
    assert "xamp.xq0" in done.stderr
