import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lane
import lane_deck
import spice
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from extracted_dfe import extracted_dfe  # noqa: E402


def write_ascii_raw(path, vectors):
    """A real transient plot in ngspice's ASCII raw format, vectors given as {name: array}."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{vectors[names[0]][k]:.12e}")
        lines += [f"\t{vectors[name][k]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* no models\n")
    # the project's own cells, as the netlist that signoff writes holds them
    cells = tmp_path / "cells.sp"
    cells.write_text("\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))
                               if path.name not in ("lane.sp", "dfe.sp")))
    return lane_deck.Corner("typical", 1.2, 2.5, header, cells, tmp_path)


@pytest.fixture
def drawn_corner(corner):
    """The same corner once the dfe is drawn: signoff's netlist holds the dfe as extracted."""
    cells = corner.folder / "cells_drawn.sp"
    cells.write_text(corner.netlist.read_text() + "\n" + extracted_dfe(["fbp", "fbn"]))
    return dataclasses.replace(corner, netlist=cells)


def pulse_vectors(pulse_height):
    """Two front-end copies whose summer outputs differ by a Gaussian pulse 1.2 ns after launch,
    with a tail of 10 mV decaying over 1 ns."""
    t = np.linspace(0, characterise.PULSE_STOP, 4001)
    launch = lane_deck.TX_DELAY + characterise.PULSE_BIT * lane_deck.UI
    peak = launch + 1.2e-9
    background = 0.1 * np.sin(2 * np.pi * t / 0.7e-9)
    tail = np.where(t > peak, 0.01 * np.exp(-(t - peak) / 1e-9), 0.0)
    one = background + pulse_height * np.exp(-((t - peak) / 60e-12) ** 2) + np.sign(pulse_height) * tail
    return {"time": t, "v(sep)": one / 2 + 2.3, "v(sen)": -one / 2 + 2.3,
            "v(sep_b)": background / 2 + 2.3, "v(sen_b)": -background / 2 + 2.3,
            "v(ctp)": np.full(t.shape, 2.05), "v(ctn)": np.full(t.shape, 1.95)}


# A plausible operating point for what a deck saves beyond the given vectors: bias lines and
# their reference at the same level, every other node (the HBT collectors) at 2.3 V.
LINE_LEVELS = {"vbn": 0.9, "vbl": 0.5, "vcas": 1.3, "vterm": 1.75}


def saved_vectors(deck, vectors, lines=LINE_LEVELS):
    filled = dict(vectors)
    points = len(vectors["time"])
    for line in Path(deck).read_text().splitlines():
        if not line.startswith(".save "):
            continue
        for name in line.split()[1:]:
            if name in filled or not name.startswith("v("):
                continue
            node = name[2:-1].split(".")[-1]
            if node.endswith("r") and node[:-1] in LINE_LEVELS:
                level = LINE_LEVELS[node[:-1]]
            else:
                level = lines.get(node, 2.3)
            filled[name] = np.full(points, level)
    return filled


def fake_run(vectors, damage=None, lines=LINE_LEVELS, drop=()):
    def run(deck, raw=None):
        filled = saved_vectors(deck, vectors, lines)
        write_ascii_raw(Path(raw), {name: value for name, value in filled.items() if name not in drop})
        if damage:
            damage(Path(raw))
        return ""
    return run


def test_pulse_response_measures_a_known_pulse(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3)))
    pulse = characterise.pulse_response(corner, 16)
    assert pulse["peak_delay"] == pytest.approx(1.2e-9, abs=3e-12)
    assert pulse["main"] == pytest.approx(0.31, rel=0.01)
    # the Gaussian has fallen to exp(-(100/60)^2) of its height one UI later, and the tail by 10%
    assert pulse["post"][0] == pytest.approx(0.3 * np.exp(-(100 / 60) ** 2) + 0.01 * np.exp(-0.1), rel=0.1)
    assert pulse["tail"] == pytest.approx(1e-9, rel=0.02)
    # the 1 ps grid starts 3 UI before the peak
    assert pulse["start"] == pytest.approx(1.2e-9 - 300e-12, abs=3e-12)
    assert pulse["wave"][300] == pytest.approx(0.31, rel=0.01)
    assert pulse["ctle_swing"] == pytest.approx(0.1)
    assert pulse["ctle_cm"] == pytest.approx(2.0)


def test_pulse_without_a_pulse_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(-0.3)))
    with pytest.raises(MeasureError, match="no positive pulse"):
        characterise.pulse_response(corner, 16)


def test_missing_waveform_fails(corner, monkeypatch):
    # the summer output is also a collector, so the operating-point check misses it first
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3), drop=("v(sep)",)))
    with pytest.raises(MeasureError, match="lacks the collector node 'sep' of xdfe.xsume.xq"):
        characterise.pulse_response(corner, 16)


def test_truncated_waveform_fails(corner, monkeypatch):
    def cut(path):
        text = path.read_text()
        path.write_text(text[: len(text) // 2])
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3), cut))
    with pytest.raises(MeasureError):
        characterise.pulse_response(corner, 16)


def test_empty_waveform_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3), lambda path: path.write_text("")))
    with pytest.raises(MeasureError):
        characterise.pulse_response(corner, 16)


def test_garbled_log_line_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nv1 a 0 1\nr1 a 0 1k\nxbad a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        spice.run(deck, tmp_path / "garbled.raw")


def test_log_errors_finds_the_usual_failures():
    log = "Circuit: x\nWarning: a warning\nError: no such vector\ndoAnalyses: TRAN:  Timestep too small\nnote = 3\n"
    assert len(spice.log_errors(log)) == 2
    assert spice.log_errors("everything fine\nerrors = 0\n") == []


def test_lane_bench_exits_nonzero_on_a_failed_simulation(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n.subckt pad_esd PAD CORE VCC VSS\nthis line is garbled\n.ends\n")
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2", SIGNOFF_VCC="2.5",
                       SIGNOFF_CORNER="typical")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "lane:" in done.stderr
    assert "errors =" not in done.stdout and "bits =" not in done.stdout


def test_lane_bench_exits_nonzero_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_output_timing_known_case():
    # CK312 falls at 1.6, 4.8, ... ns and rises at 3.2, 6.4, ... ns; outputs change 0.2 to 0.4 ns after the fall
    rising = np.arange(1, 8) * 3.2e-9
    falling = rising - 1.6e-9
    changes = [falling[1:] + 0.2e-9, falling[1:] + 0.4e-9]
    after_min, after_max, setup, hold = lane.output_timing(rising, falling, changes)
    assert after_min == pytest.approx(0.2e-9)
    assert after_max == pytest.approx(0.4e-9)
    assert setup == pytest.approx(1.2e-9)
    assert hold == pytest.approx(1.8e-9)


def edge_words(cycles, serial_bits, rng):
    """Words whose edge columns hold the sample between each data bit and the next."""
    words = np.zeros((cycles, 64), dtype=np.int8)
    serial = {}
    for c in range(cycles):
        for column in range(32):
            position = c * 32 + column
            words[c, column] = serial_bits[position]
            serial[position] = int(serial_bits[position])
            # between unequal bits the edge latch resolves either way
            steady = serial_bits[position] == serial_bits[position + 1]
            words[c, 32 + column] = serial_bits[position] if steady else rng.integers(0, 2)
    return words, serial


NO_SHIFT = {0: 0, 16: 0}


def test_edge_check_counts_disagreeing_edges():
    cycles = 6
    # runs of four equal bits
    serial_bits = np.array([(k // 4) % 2 for k in range(cycles * 32 + 8)])
    words, serial = edge_words(cycles, serial_bits, np.random.default_rng(11))
    violations, checked = lane.edge_check(words, np.arange(32), 0, serial, NO_SHIFT)
    assert violations == 0 and checked > 100
    # positions 8 and 17 of a word lie inside runs, in the even and the odd edge columns
    words[2, 32 + 8] ^= 1
    words[3, 32 + 17] ^= 1
    violations, _ = lane.edge_check(words, np.arange(32), 0, serial, NO_SHIFT)
    assert violations == 2


def test_edge_check_catches_a_random_edge_stream():
    cycles = 6
    serial_bits = np.array([(k // 4) % 2 for k in range(cycles * 32 + 8)])
    words = np.zeros((cycles, 64), dtype=np.int8)
    serial = {}
    rng = np.random.default_rng(3)
    for c in range(cycles):
        for column in range(32):
            words[c, column] = serial_bits[c * 32 + column]
            serial[c * 32 + column] = int(serial_bits[c * 32 + column])
            words[c, 32 + column] = rng.integers(0, 2)
    violations, checked = lane.edge_check(words, np.arange(32), 0, serial, NO_SHIFT)
    assert violations > checked // 5


def shifted_edges(shifts, cycles=8, seed=5):
    """Words whose edge columns stand shifts[0] (even) and shifts[16] (odd) bits from their data
    columns, and the edge latch inputs (50 mV of the edge's sign, 10 mV at every third crossing)."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, cycles * 32 + 16)
    words = np.zeros((cycles, 64), dtype=np.int8)
    inputs = {"even": {}, "odd": {}}
    after = {}
    for position in range(len(bits) - 1):
        late = position % 3 != 0
        edge = bits[position] if bits[position] == bits[position + 1] else bits[position + late]
        after[position] = int(edge)
        size = 0.01 if bits[position] != bits[position + 1] and position % 3 == 1 else 0.05
        inputs["even" if position % 2 == 0 else "odd"][position] = size if edge else -size
    for c in range(cycles):
        for column in range(32):
            words[c, column] = bits[8 + c * 32 + column]
            group = 0 if column % 2 == 0 else 16
            words[c, 32 + column] = after[8 + c * 32 + column + shifts[group]]
    return words, inputs


# the even bits' columns first, then the odd bits', as the lane's outputs stand
LANE_COLUMNS = [j for j in range(32) if j % 2 == 0] + [j for j in range(32) if j % 2 == 1]


def lane_columns(words):
    return np.concatenate([words[:, LANE_COLUMNS], words[:, [32 + j for j in LANE_COLUMNS]]], axis=1)


def test_edge_shifts_find_each_group_from_its_latch_inputs():
    # even positions carry the even edge samples, so both shifts are even
    order = np.array(LANE_COLUMNS)
    words, inputs = shifted_edges({0: -2, 16: 0})
    assert lane.edge_shifts(lane_columns(words), order, -8, inputs) == {0: -2, 16: 0}
    words, inputs = shifted_edges({0: 0, 16: -2})
    assert lane.edge_shifts(lane_columns(words), order, -8, inputs) == {0: 0, 16: -2}


def test_edge_shifts_refuse_inputs_that_place_no_group():
    words, inputs = shifted_edges({0: -2, 16: 0})
    lane_words = lane_columns(words)
    order = np.array(LANE_COLUMNS)
    flipped = {group: {key: -value for key, value in values.items()} for group, values in inputs.items()}
    faint = {group: {key: value / 10 for key, value in values.items()} for group, values in inputs.items()}
    for bad in (flipped, faint, {"even": inputs["even"]}, {"even": {}, "odd": inputs["odd"]}):
        with pytest.raises(MeasureError):
            lane.edge_shifts(lane_words, order, -8, bad)


def test_eye_plot_refuses_a_folder_without_a_lane_run(tmp_path):
    output = tmp_path / "eye.png"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_eye.py"), str(tmp_path), "--output", str(output)],
                          capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, MPLCONFIGDIR=str(tmp_path / "mpl")))
    assert done.returncode != 0
    assert "lane.raw: missing" in done.stderr
    assert not output.exists()


FRONT = ["xpadp", "xpadn", "xterm", "xbias", "xctle"]


def small_body(start):
    return "v1 a 0 pwl(0 0 5n 1)" if start else "v1 a 0 1"


def test_run_deck_starts_from_its_own_ramp_and_saves_what_it_checks(corner, monkeypatch):
    decks = []

    def run(deck, raw=None):
        decks.append(Path(deck).read_text())
        return fake_run(pulse_vectors(0.3))(deck, raw)

    monkeypatch.setattr(spice, "run", run)
    lines = lane_deck.part(FRONT).splitlines()
    raw = lane_deck.run_deck(corner, "try", "good case", small_body, lines, ".tran 1p 1n", ["v(sep)"])
    assert "v(sep)" in raw
    start, run_text = decks
    assert "pwl(0 0 5n 1)" in start and " uic" in start and "iirefr 0 irefr pwl(0 0 5e-09 0.0001)" in start
    # the start's last point is the run's first, but for the nets that a source holds
    assert ".ic v(sep)=" in run_text and ".ic v(a)=" not in run_text
    # the CTLE's collectors, every bias line and the reference's are saved
    assert "v(ctp)" in run_text and "v(vbnr)" in run_text and "v(vterm)" in run_text
    assert "xbiasref irefr vbnr vblr vcasr vtermr" in run_text


def test_a_failed_start_runs_again_cold_and_leaves_the_thermal_nodes_to_the_deck(corner, monkeypatch):
    decks = []

    def run(deck, raw=None):
        decks.append(Path(deck).read_text())
        if len(decks) == 1:
            raise MeasureError(f"ngspice failed on {deck}: doAnalyses: TRAN:  Timestep too small")
        vectors = dict(pulse_vectors(0.3))
        vectors["v(xctle.xqp.t)"] = np.full(vectors["time"].shape, 0.0)
        return fake_run(vectors)(deck, raw)

    monkeypatch.setattr(spice, "run", run)
    lines = lane_deck.part(FRONT).splitlines()
    lane_deck.run_deck(corner, "try", "good case", small_body, lines, ".tran 1p 1n", ["v(sep)", "v(xctle.xqp.t)"])
    warm, cold_start, run_text = decks
    cold = corner.folder / "start_cells.spice"
    assert f'.include "{corner.netlist}"' in warm and f'.include "{cold}"' in cold_start
    assert f'.include "{corner.netlist}"' in run_text
    assert "xqp OUTN INP ep VSS npn13G2 selft=0" in cold.read_text()
    assert ".ic v(xctle.xqp.t)" not in run_text and ".ic v(sep)=" in run_text


def test_clock_holds_decide_the_clocks_in_the_start_and_let_go_in_the_run():
    assert lane_deck.clock_holds(True).splitlines() == ["istartclock0 xlane.pdn xlane.pdp 0.0005",
                                                  "istartclock1 xlane.pen xlane.pep 0.0005"]
    assert lane_deck.clock_holds(False, (("pdn", "pdp"),)) == "istartclock0 pdn pdp pwl(0 0.0005 1e-11 0)"


def test_without_self_heating_touches_only_hbts_that_have_it_on():
    text = "xq1 c b e s npn13G2 Nx=2\nxq2 c b e s npn13G2 selft=0\nxm1 d g s b sg13_lv_nmos w=1u\n"
    assert lane_deck.without_self_heating(text).splitlines() == [
        "xq1 c b e s npn13G2 Nx=2 selft=0", "xq2 c b e s npn13G2 selft=0", "xm1 d g s b sg13_lv_nmos w=1u"]


def test_run_deck_fails_a_garbled_operating_point(corner, monkeypatch):
    lines = lane_deck.part(FRONT).splitlines()
    garbled = dict(LINE_LEVELS, vbn=3.16)
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3), lines=garbled))
    with pytest.raises(MeasureError, match="operating point fails its check: vbn at 3.160 V"):
        lane_deck.run_deck(corner, "try", "garbled case", small_body, lines, ".tran 1p 1n")
    vectors = pulse_vectors(0.3)
    vectors["v(ctp)"] = np.full(vectors["time"].shape, 2.7)
    monkeypatch.setattr(spice, "run", fake_run(vectors))
    with pytest.raises(MeasureError, match="collector .* at 2.700 V"):
        lane_deck.run_deck(corner, "try", "collector case", small_body, lines, ".tran 1p 1n")


def test_run_deck_passes_simulation_failures_on(corner, monkeypatch):
    def broken(deck, raw=None):
        raise MeasureError(f"ngspice failed on {deck}: unknown subckt: nosuchcell")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(MeasureError, match="start failed with self-heating on and off: .*unknown subckt"):
        lane_deck.run_deck(corner, "try", "broken case", small_body, lane_deck.part(FRONT).splitlines(), ".tran 1p 1n")


def test_initial_state_skips_internal_nodes_supplies_and_driven_nets():
    state = {"xctle.ep": 0.85, "ctp": 1.95, "vccpin": 2.5, "n.xctle.xtp.nsg13_hv_nmos#noi": 0.1, "a": 1.0}
    text = lane_deck.initial_state(state, ".tran 1p 1n", {"a"})
    assert text.splitlines() == [".ic v(ctp)=1.95", ".ic v(xctle.ep)=0.85"]
    assert lane_deck.initial_state({"ctp": 1.95}, ".op") == ".nodeset v(ctp)=1.95"


def test_driven_nets_take_no_nodeset():
    body = "vctp ctp 0 1.9\nbckip ckips 0 v = 0\nrckip ckips ckipc 50\nxctle a b ctp ctn vbn vccpin vss ctle"
    assert lane_deck.driven_nets(body) == {"ctp", "0", "ckips"}


def test_stepped_code_lines_follow_the_interpolator_code():
    text = lane_deck.stepped_code_lines("PD", [0, 16], [1e-9], 1.2, False).replace("\n+ ", " ")
    lines = {line.split()[1]: line for line in text.splitlines()}
    # code 0 has no cell on Q, code 16 all of them; neither sign is set. The last level is held
    # by a knot one second on, because a B-source's pwl goes on along its last segment.
    assert lines["PD0"].endswith("pwl(time, 0,0, 9.75e-10,0, 1.025e-09,1.2, 1.00000000103,1.2 )")
    assert lines["PDI"].endswith("pwl(time, 0,0, 9.75e-10,0, 1.025e-09,0, 1.00000000103,0 )")
    start = lane_deck.stepped_code_lines("PD", [16, 0], [1e-9], 1.2, True)
    assert "bpd15 PD15 0 v = 1.2" in start.splitlines()


def test_clock_wave_starts_at_its_mean_and_rises_at_its_delay():
    wave = lane_deck.clock_wave(0.15, 50e-12)
    assert wave.startswith("time < 5e-11 ? 0 : 0.15*pwl((time - 5e-11)")
    # rising through zero at the delay, falling through zero half a period later
    assert wave.endswith("0,0, 1.5e-11,1, 8.5e-11,1, 1.15e-10,-1, 1.85e-10,-1, 2e-10,0)")


def test_stream_margins_skip_captures_after_the_last_change():
    # changes every 400 ps, captures 100 ps after each change, and a run of equal bits at the end
    changes = np.arange(1, 61) * 400e-12
    captures = np.concatenate([changes + 100e-12, [changes[-1] + 500e-12, changes[-1] + 900e-12]])
    setup, hold = lane.stream_margins("even_data", changes, captures)
    assert setup == pytest.approx(100e-12)
    assert hold == pytest.approx(300e-12)
    # the same captures 100 ps before the changes: the order of setup and hold swaps
    setup, hold = lane.stream_margins("even_data", changes, changes[1:] - 100e-12)
    assert (setup, hold) == (pytest.approx(300e-12), pytest.approx(100e-12))


def test_stream_margins_refuse_a_stream_that_hardly_changes():
    with pytest.raises(MeasureError, match="only 1 captures"):
        lane.stream_margins("odd_edge", [1e-9, 2e-9], np.linspace(0.5e-9, 3e-9, 6))
    with pytest.raises(MeasureError, match="only 0"):
        lane.stream_margins("odd_edge", [], [1e-9])


def test_the_dfe_is_included_only_where_the_netlist_lacks_it(corner, drawn_corner):
    include = f'.include "{lane_deck.DFE}"'
    assert include in lane_deck.deck(corner, "schematic", "")
    assert include not in lane_deck.deck(drawn_corner, "drawn", "")
    # the dfe listed and simulated from its schematic
    listed = corner.folder / "cells_listed.sp"
    listed.write_text(corner.netlist.read_text() + "\n" + lane_deck.DFE.read_text())
    listed_corner = dataclasses.replace(corner, netlist=listed)
    assert include not in lane_deck.deck(listed_corner, "listed", "")
    assert lane_deck.netlist_kind(corner) == "schematic"
    assert lane_deck.netlist_kind(listed_corner) == "schematic"
    assert lane_deck.netlist_kind(drawn_corner) == "schematic with the dfe extracted from its layout"


@pytest.mark.parametrize("models", [["npn13g2"], list(lane.LV_MODELS)])
def test_lane_devices_of_the_extracted_dfe_are_its_flat_devices(corner, drawn_corner, models):
    line = [lane.lane_line()]
    schematic = lane_deck.lane_devices(corner, line, models)
    drawn = lane_deck.lane_devices(drawn_corner, line, models)
    assert len(drawn) == len(schematic)
    inside = [device for device in drawn if device.path.startswith("xlane.xdfe.")]
    assert inside and all(device.path.count(".") == 2 for device in inside)
    assert any(device.path.startswith("xlane.xdfe.") and device.path.count(".") == 3 for device in schematic)
    if models == ["npn13g2"]:
        # the fbmux's load is a labelled net, the others are numbered
        collectors = {device.terminals["c"] for device in inside}
        assert "xlane.xdfe.fbp" in collectors and "xlane.xdfe.sep" not in collectors
        assert "xlane.sep" in collectors


def test_the_start_turns_self_heating_off_in_the_extracted_hbts():
    cold = lane_deck.without_self_heating(extracted_dfe())
    hbts = [line for line in cold.splitlines() if line.startswith("Xq")]
    assert hbts and all(line.endswith(" selft=0") for line in hbts)


def test_pulse_response_is_the_same_on_the_extracted_dfe(corner, drawn_corner, monkeypatch):
    decks = []

    def run(deck, raw=None):
        decks.append(Path(deck).read_text())
        return fake_run(pulse_vectors(0.3))(deck, raw)

    monkeypatch.setattr(spice, "run", run)
    schematic = characterise.pulse_response(corner, 16)
    drawn = characterise.pulse_response(drawn_corner, 16)
    assert drawn["main"] == pytest.approx(schematic["main"])
    assert all(f'.include "{lane_deck.DFE}"' not in deck for deck in decks[len(decks) // 2:])
    # the collectors that the operating-point check reads are the extracted nets
    assert "v(xdfe.fbp)" in decks[-1] and "v(xdfe.xfbmux.ea)" not in decks[-1]
    assert "v(xdfe.xfbmux.ea)" in decks[1]


# The recorded outputs of the transistor lane through the shipped logic

RECORDED = CASES / "lane" / "outputs_typical.txt"


def test_shipped_logic_reads_the_recorded_transistor_outputs(tmp_path):
    words, inputs = lane.read_recorded(RECORDED)
    figures, reading, note = lane.read_outputs(words, lane.transmitter.prbs7(lane.LANE_BITS), inputs)
    assert figures["errors"] == 0 and figures["bits"] >= 254
    assert "shifted -2 (even) and 0 (odd)" in note
    joined = lane.logic_join(tmp_path, reading)
    assert joined["logic_prbs_locked"] == 1
    assert joined["logic_bit_errors"] == 0 and joined["logic_bits_checked"] >= 128
    assert joined["logic_votes_unlike"] == 0
    assert joined["logic_early_votes"] + joined["logic_late_votes"] > 100


def test_recorded_outputs_round_trip(tmp_path):
    words, inputs = lane.read_recorded(RECORDED)
    path = tmp_path / "outputs.txt"
    lane.write_outputs(path, {"words": words, "inputs": inputs}, "a test")
    again, inputs_again = lane.read_recorded(path)
    assert (again == words).all()
    assert inputs_again["odd"].keys() == inputs["odd"].keys()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("capture ", "capture x", 1),
    lambda text: text.replace("edge even", "edge middle", 1),
    lambda text: text + "edge odd 5 0.1\nedge odd 5 0.2\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("edge odd")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("capture"))[:0] + "capture 0\n",
    lambda text: text + "stray line\n",
])
def test_recorded_outputs_refuse_garbled_files(tmp_path, change):
    path = tmp_path / "outputs.txt"
    path.write_text(change(RECORDED.read_text()))
    with pytest.raises(MeasureError):
        lane.read_recorded(path)


def test_recorded_outputs_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        lane.read_recorded(tmp_path / "none.txt")


def test_output_latency_takes_each_capture_last_bit():
    rising = np.array([10e-9, 13.2e-9, 16.4e-9])
    starts = [-3, 29, 61]
    decided = {28: 7.9e-9, 60: 11.1e-9, 92: 14.2e-9, 5: 1e-9}
    assert lane.output_latency(rising, starts, decided) == pytest.approx((2.1e-9 * 2 + 2.2e-9) / 3)
    with pytest.raises(MeasureError):
        lane.output_latency(rising, [0, 32, 64], decided)


def test_edge_inputs_sample_each_latch_at_its_clock_edge(tmp_path):
    from measure.rawfile import read_raw
    t = np.linspace(6e-9, 9e-9, 30001)
    # CKE rises at 7.05 ns + k x 200 ps and falls 100 ps later, with 2 ps edges
    phase = np.mod(t - 7.05e-9, 200e-12)
    cke = np.where(phase < 100e-12, 0.1, -0.1) * np.minimum(1, np.minimum(phase, np.abs(100e-12 - phase)) / 1e-12 + 0.01)
    vectors = {"time": t, "v(xlane.ckep)": cke / 2, "v(xlane.cken)": -cke / 2,
               "v(xlane.sep)": 1e6 * (t - 7e-9), "v(xlane.sen)": np.zeros_like(t),
               "v(xlane.sop)": np.zeros_like(t), "v(xlane.son)": 1e6 * (t - 7e-9)}
    write_ascii_raw(tmp_path / "edges.raw", vectors)
    inputs = lane.edge_inputs(read_raw(tmp_path / "edges.raw"), 0.7e-9)
    # the even latch after bits 60, 62, ..., the odd one, with the sign turned, after 61, 63, ...
    assert inputs["even"][60] == pytest.approx(0.05e-3, abs=2e-6)
    assert inputs["even"][62] == pytest.approx(0.25e-3, abs=2e-6)
    assert inputs["odd"][61] == pytest.approx(-0.15e-3, abs=2e-6)
    assert set(inputs["even"]) <= set(range(0, 100, 2)) and set(inputs["odd"]) <= set(range(1, 100, 2))
    assert inputs["even"][58] == pytest.approx(-0.15e-3, abs=2e-6)
