import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lane
import spice
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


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
                               if path.name != "lane.sp"))
    return lane.Corner("typical", 1.2, 2.5, header, cells, tmp_path)


def pulse_vectors(pulse_height):
    """Two front-end copies whose summer outputs differ by a Gaussian pulse 1.2 ns after launch."""
    t = np.linspace(0, lane.PULSE_STOP, 4001)
    launch = lane.TX_DELAY + lane.PULSE_BIT * lane.UI
    peak = launch + 1.2e-9
    background = 0.1 * np.sin(2 * np.pi * t / 0.7e-9)
    one = background + pulse_height * np.exp(-((t - peak) / 60e-12) ** 2)
    return {"time": t, "v(sep)": one / 2 + 2.3, "v(sen)": -one / 2 + 2.3,
            "v(sep_b)": background / 2 + 2.3, "v(sen_b)": -background / 2 + 2.3,
            "v(ctp)": np.full(t.shape, 2.05), "v(ctn)": np.full(t.shape, 1.95)}


def fake_run(vectors, damage=None):
    def run(deck, raw=None):
        write_ascii_raw(Path(raw), vectors)
        if damage:
            damage(Path(raw))
        return ""
    return run


def test_pulse_response_measures_a_known_pulse(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3)))
    pulse = lane.pulse_response(corner)
    assert pulse["peak_delay"] == pytest.approx(1.2e-9, abs=3e-12)
    assert pulse["main"] == pytest.approx(0.3, rel=0.01)
    # the Gaussian has fallen to exp(-(100/60)^2) of its height one UI later
    assert pulse["post"][0] == pytest.approx(0.3 * np.exp(-(100 / 60) ** 2), rel=0.05)
    assert pulse["ctle_swing"] == pytest.approx(0.1)
    assert pulse["ctle_cm"] == pytest.approx(2.0)


def test_pulse_without_a_pulse_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(-0.3)))
    with pytest.raises(MeasureError, match="no positive pulse"):
        lane.pulse_response(corner)


def test_missing_waveform_fails(corner, monkeypatch):
    vectors = pulse_vectors(0.3)
    del vectors["v(sep)"]
    monkeypatch.setattr(spice, "run", fake_run(vectors))
    with pytest.raises(MeasureError, match=r"v\(sep\)"):
        lane.pulse_response(corner)


def test_truncated_waveform_fails(corner, monkeypatch):
    def cut(path):
        text = path.read_text()
        path.write_text(text[: len(text) // 2])
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3), cut))
    with pytest.raises(MeasureError):
        lane.pulse_response(corner)


def test_empty_waveform_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(pulse_vectors(0.3), lambda path: path.write_text("")))
    with pytest.raises(MeasureError):
        lane.pulse_response(corner)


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


# Code rules

def quadrant_instants(start, span):
    return {code: ((start + code / 16 * span / 4) % lane.PERIOD) for code in lane.CLOCK_CODES}


def test_sampling_instant_interpolates_within_a_quadrant_and_wraps():
    instants = {0: 150e-12, 16: 190e-12, 32: 30e-12, 48: 80e-12}
    assert lane.sampling_instant(instants, 8) == pytest.approx(170e-12)
    # 190 ps to 30 ps wraps through 200 ps
    assert lane.sampling_instant(instants, 22) == pytest.approx(5e-12)
    assert lane.sampling_instant(instants, 56) == pytest.approx(115e-12)


def test_pick_pi_code_lands_on_the_peak():
    instants = {0: 10e-12, 16: 60e-12, 32: 110e-12, 48: 160e-12}
    # 3.125 ps a code from 10 ps: the peak at 41.25 ps is code 10, and 141.25 ps is code 42
    assert lane.pick_pi_code(instants, 41.25e-12) in (10, 42)
    assert lane.pick_pi_code(instants, 41.25e-12 + lane.UI) in (10, 42)
    assert lane.pick_pi_code(instants, 12e-12) in (1, 33)


def test_pick_tap_codes_fits_a_known_tail():
    # the IIR at code 31 and time constant code 3 gives 40, 20, 10, ... mV; the channel's tail is half that
    shapes = {tau: np.array([0.08 * 0.5 ** k for k in range(8)]) * (1 + 0.3 * (tau - 3)) ** 2 for tau in range(8)}
    shapes[3] = np.array([0.08 * 0.5 ** k for k in range(8)])
    for tau in range(8):
        if tau != 3:
            shapes[tau] = np.array([0.08 * (0.5 + 0.05 * (tau - 3)) ** k for k in range(8)])
    post = 0.5 * shapes[3] * 31 / 31
    post[0] += 0.03          # the DT tap takes the rest of the first post-cursor
    dt = np.full(8, 0.0)
    dt[0] = 0.155            # 5 mV a code
    dt_code, iir_code, tau = lane.pick_tap_codes({"post": list(post)}, dt, shapes)
    assert tau == 3
    assert iir_code in (15, 16)
    assert dt_code == round((post[0] - iir_code * shapes[3][0] / 31) / 0.005)


def test_pick_tap_codes_refuses_a_dead_dt_tap():
    shapes = {tau: np.array([0.08 * 0.5 ** k for k in range(8)]) for tau in range(8)}
    with pytest.raises(MeasureError, match="DT tap"):
        lane.pick_tap_codes({"post": [0.03] * 8}, np.zeros(8), shapes)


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


def test_edge_check_counts_disagreeing_edges():
    cycles = 6
    # runs of four equal bits
    serial_bits = np.array([(k // 4) % 2 for k in range(cycles * 32 + 8)])
    words, serial = edge_words(cycles, serial_bits, np.random.default_rng(11))
    violations, checked = lane.edge_check(words, np.arange(32), 0, serial)
    assert violations == 0 and checked > 100
    # positions 8 and 17 of a word lie inside runs, in the even and the odd edge columns
    words[2, 32 + 8] ^= 1
    words[3, 32 + 17] ^= 1
    violations, _ = lane.edge_check(words, np.arange(32), 0, serial)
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
    violations, checked = lane.edge_check(words, np.arange(32), 0, serial)
    assert violations > checked // 5


def test_eye_plot_refuses_a_folder_without_a_lane_run(tmp_path):
    output = tmp_path / "eye.png"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_eye.py"), str(tmp_path), "--output", str(output)],
                          capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, MPLCONFIGDIR=str(tmp_path / "mpl")))
    assert done.returncode != 0
    assert "lane.raw: missing" in done.stderr
    assert not output.exists()


def test_run_deck_retries_without_guesses_only_when_the_operating_point_fails(corner, monkeypatch):
    decks = []

    def run(deck, raw=None):
        text = Path(deck).read_text()
        decks.append(text)
        if ".nodeset" in text:
            raise MeasureError(f"ngspice failed on {deck}: Error: Transient op failed, timestep too small")
        write_ascii_raw(Path(raw), pulse_vectors(0.3))
        return ""

    monkeypatch.setattr(spice, "run", run)
    raw = lane.run_deck(corner, "try", "retry case", "v1 a 0 1\n.nodeset v(a)=1\n.tran 1p 1n")
    assert len(decks) == 2 and ".nodeset" not in decks[1]
    assert "v(sep)" in raw

    def broken(deck, raw=None):
        raise MeasureError(f"ngspice failed on {deck}: unknown subckt: nosuchcell")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(MeasureError, match="unknown subckt"):
        lane.run_deck(corner, "try", "broken case", "v1 a 0 1\n.nodeset v(a)=1\n.tran 1p 1n")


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
    with pytest.raises(MeasureError, match="only 1 first-stage captures"):
        lane.stream_margins("odd_edge", [1e-9, 2e-9], np.linspace(0.5e-9, 3e-9, 6))
    with pytest.raises(MeasureError, match="only 0"):
        lane.stream_margins("odd_edge", [], [1e-9])
