"""benches/join.py: the lane's outputs through the shipped logic, and the lane bench's own votes."""

import shutil
import subprocess

import numpy as np
import pytest

import join
from measure import demux_map

GOOD = """votes 1 3 4 0f0f0f0f
votes 2 0 0 ffffffff
prbs_locked = 1
bits_checked = 128
bit_errors = 0
captures = 3
join bench: done
benches/join/join_tb.sv:66: $finish called at 81600 (1ps)
"""


# Run output

def test_parse_good_run():
    figures, votes = join.parse(GOOD, 3)
    assert figures == {"prbs_locked": 1, "bits_checked": 128, "bit_errors": 0, "captures": 3}
    assert votes[1][:2] == (3, 4)
    assert votes[1][2] == [1, 1, 1, 1, 0, 0, 0, 0] * 4
    assert votes[2] == (0, 0, [1] * 32)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("join bench: done\n", ""),                         # died before its end
    GOOD.replace("bit_errors = 0\n", ""),                            # figure missing
    GOOD.replace("votes 2 0 0 ffffffff\n", ""),                      # a capture's votes lost
    GOOD + "votes 3 0 0 00000000\n",                                 # output after the end
    GOOD.replace("votes 2 0 0", "votes 1 0 0"),                      # a capture twice
    GOOD.replace("votes 1 3 4", "votes 1 30 4"),                     # more votes than bits
    GOOD.replace("bit_errors = 0", "bit_errors = 200"),              # more errors than bits
    GOOD.replace("captures = 3", "captures = 4"),                    # read another count
    GOOD.replace("prbs_locked = 1", "prbs_locked = x"),
    GOOD.replace("0f0f0f0f", "0f0f0f"),
    "join bench: error: capture 2 of lane_outputs.hex is missing or unreadable\n" + GOOD,
])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(join.JoinError):
        join.parse(text, 3)


# Capture files

def test_capture_lines_put_q63_first():
    words = np.zeros((3, 64), dtype=int)
    words[0, 0] = 1
    words[1, 63] = 1
    words[2, 4] = 1
    assert join.capture_lines(words) == ["0000000000000001", "8000000000000000", "0000000000000010"]


@pytest.mark.parametrize("words", [
    np.zeros((2, 64), dtype=int),                                    # too few captures
    np.zeros((3, 32), dtype=int),                                    # not 64 outputs
    np.full((3, 64), 2),                                             # not bits
])
def test_capture_lines_refuse_bad_captures(words):
    with pytest.raises(join.JoinError):
        join.capture_lines(words)


# The lane's own votes

def reading(length=80, seed=3):
    """Bits 0 to length - 1 and edge samples after each, late where the bit after differs."""
    bits = np.random.default_rng(seed).integers(0, 2, length).tolist()
    serial = dict(enumerate(bits))
    edges = {t: bits[t + 1] for t in range(length - 1)}
    return serial, edges


def test_lane_votes_count_each_transition_once():
    serial, edges = reading()
    data = [serial[t] for t in range(20, 52)]
    transitions = sum(serial[t - 1] != serial[t] for t in range(20, 52))
    assert join.lane_votes(serial, edges, 20, data) == (0, transitions)

    # an edge sample equal to the earlier bit votes early
    changed = next(t for t in range(20, 52) if serial[t - 1] != serial[t])
    edges[changed - 1] = serial[changed - 1]
    assert join.lane_votes(serial, edges, 20, data) == (1, transitions - 1)


def test_lane_votes_find_the_bits_near_their_capture():
    serial, edges = reading()
    data = [serial[t] for t in range(23, 55)]
    expected = join.lane_votes(serial, edges, 23, data)
    assert join.lane_votes(serial, edges, 20, data) == expected


def test_lane_votes_refuse_bits_out_of_order():
    serial, edges = reading()
    data = [serial[t] for t in range(20, 52)]
    data[0], data[1] = data[1], data[0]
    if data[0] != data[1]:
        assert join.lane_votes(serial, edges, 20, data) is None
    swapped = data[16:] + data[:16]
    assert join.lane_votes(serial, edges, 20, swapped) is None


def test_compare_votes_counts_unlike_captures():
    serial, edges = reading()
    starts = [0, 32, 40]
    good = {c: (*join.lane_votes(serial, edges, starts[c] + 1, [serial[t] for t in range(starts[c] + 1, starts[c] + 33)]),
                [serial[t] for t in range(starts[c] + 1, starts[c] + 33)]) for c in (1, 2)}
    unlike, totals = join.compare_votes(good, serial, edges, starts)
    assert unlike == 0
    assert totals["logic_late_votes"] == totals["lane_late_votes"] > 0
    early, late, data = good[2]
    unlike, totals = join.compare_votes({1: good[1], 2: (late, early, data)}, serial, edges, starts)
    assert unlike == 1
    assert data != data[::-1]
    unlike, _ = join.compare_votes({1: good[1], 2: (early, late, data[::-1])}, serial, edges, starts)
    assert unlike == 1


# The shipped logic on the clock-level model of the lane's outputs
ROOT = join.ROOT


def prbs7(length):
    history = [1] * 7
    bits = []
    for _ in range(length):
        bit = history[-6] ^ history[-7]
        bits.append(bit)
        history = history[1:] + [bit]
    return bits


def model_run(state, tmp_path, image):
    """The join bench on the model's captures for a start state: (figures, unlike votes, words)."""
    data = prbs7(720)
    # edge samples: every third one early, the rest late
    edges = [data[t] if t % 3 == 0 else data[t + 1] for t in range(len(data) - 1)]
    captures, firsts = demux_map.lane_captures(data, edges, state)
    whole = [(capture, first) for capture, first in zip(captures, firsts) if None not in capture]
    assert len(whole) >= 16
    words = np.array([capture for capture, _ in whole])
    figures, votes = join.run(tmp_path / "run", words, image)
    serial = dict(enumerate(data))
    unlike, totals = join.compare_votes(votes, serial, dict(enumerate(edges)), [first for _, first in whole])
    return figures, unlike, totals, len(whole)


@pytest.fixture(scope="module")
def join_image(tmp_path_factory):
    return join.build(tmp_path_factory.mktemp("join_build"))


@pytest.mark.parametrize("state", demux_map.start_states())
def test_logic_reads_every_start_state_in_time_order(state, tmp_path, join_image):
    figures, unlike, totals, count = model_run(state, tmp_path, join_image)
    assert figures["prbs_locked"] == 1
    assert figures["bit_errors"] == 0
    # a word for history and one to lock on, and the one that the last capture may leave open
    assert figures["bits_checked"] >= 64 * (count // 2 - 3)
    assert unlike == 0
    assert totals["logic_early_votes"] > 0 and totals["logic_late_votes"] > totals["logic_early_votes"]


def test_exchanged_edge_streams_are_caught(tmp_path):
    """The edge streams exchanged, from a deliberate test bug applied to a copy of the RTL."""
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    patch = ROOT / "tests" / "faults" / "lane_order_edges.patch"
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    image = join.build(tmp_path / "build", copy)
    figures, unlike, _, count = model_run(demux_map.start_states()[0], tmp_path, image)
    # the data bits still arrive in order, and only the votes show the slip
    assert figures["prbs_locked"] == 1 and figures["bit_errors"] == 0
    assert unlike > count // 2
