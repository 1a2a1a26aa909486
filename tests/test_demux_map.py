from pathlib import Path

import pytest

from measure import MeasureError
from measure import demux_map

CASES = Path(__file__).resolve().parent / "cases"


def read_deck_case(name="demux_words_typical.txt"):
    """Patterns sent and words received in a run of the demux deck."""
    patterns, words = {}, []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, value = line.partition(":")
        if key.startswith("pattern "):
            patterns[key.split()[1]] = [int(bit) for bit in value.split()]
        elif key.startswith("demux word "):
            words.append([int(float(bit)) for bit in value.split()])
        else:
            raise ValueError(f"unexpected line in {name}: {line!r}")
    return patterns, words


def test_positions_of_single_outputs():
    assert demux_map.output(0, 0, 1) == 1
    assert demux_map.output(2, 1, 0) == 36
    assert demux_map.position(1) == 4
    assert demux_map.position(4) == 2
    assert demux_map.position(8) == 1
    assert demux_map.position(15) == 15
    assert demux_map.stream_order() == [0, 4, 8, 12, 2, 6, 10, 14, 1, 5, 9, 13, 3, 7, 11, 15]


def test_hand_trace_of_one_start_state():
    # CK2 and CK4 high before the first CKD edge, ring at A = C = 0: the first
    # word still holds power-up states, the second carries stream bits 14 to 29
    words = demux_map.simulate(list(range(64)), (1, 1, (0, 0)))
    assert words[0] == [None, 2, 6, 10, 0, 4, 8, 12, None, 3, 7, 11, 1, 5, 9, 13]
    assert words[1] == [14, 18, 22, 26, 16, 20, 24, 28, 15, 19, 23, 27, 17, 21, 25, 29]
    assert words[2] == [n + 16 for n in words[1]]


def test_every_start_state_rotates_one_order():
    assert demux_map.stream_orders() == [demux_map.stream_order()]
    rotations = demux_map.rotations()
    assert len(rotations) == 16
    assert sorted(rotations.values()) == list(range(16))


def test_stream_bits_puts_columns_in_order():
    assert demux_map.stream_bits(list(range(16))) == [0, 8, 4, 12, 1, 9, 5, 13, 2, 10, 6, 14, 3, 11, 7, 15]


def test_transistor_words_match_the_patterns():
    patterns, words = read_deck_case()
    assert len(words) >= 6 and all(len(word) == 64 for word in words)
    for stream, name in enumerate(demux_map.STREAMS):
        sent = patterns[name] * 8
        columns = [word[16 * stream:16 * stream + 16] for word in words]
        errors, compared, _ = demux_map.find_offset(columns, sent)
        assert (errors, compared) == (0, 16 * len(words)), name


def test_model_gives_the_transistor_words_bit_for_bit():
    # The deck's first word is the model's second for its start state. Odd streams
    # change 100 ps after even ones, so a capture holds their previous bit.
    patterns, words = read_deck_case()
    model = demux_map.simulate(list(range(400)), (1, 1, (0, 0)))
    for j, word in enumerate(words):
        for stream, name in enumerate(demux_map.STREAMS):
            lag = stream % 2
            expected = [patterns[name][(n - lag) % 31] for n in model[j + 1]]
            assert word[16 * stream:16 * stream + 16] == expected, (j, name)


def test_a_swapped_pair_of_outputs_is_caught():
    patterns, words = read_deck_case()
    sent = patterns["even_data"] * 8
    for first, second in ((0, 1), (1, 4), (14, 15)):
        columns = []
        for word in words:
            column = word[:16]
            column[first], column[second] = column[second], column[first]
            columns.append(column)
        errors, _, _ = demux_map.find_offset(columns, sent)
        assert errors > 0, (first, second)


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def test_offset_is_found_wherever_it_lies():
    sent = prbs7(96)
    for offset in (0, 5, 31, 48):
        words = []
        for w in range(3):
            bits = sent[16 * w + offset:16 * w + offset + 16]
            words.append([bits[demux_map.position(column)] for column in range(16)])
        assert demux_map.find_offset(words, sent) == (0, 48, offset)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        demux_map.find_offset([], [0] * 32)
    with pytest.raises(MeasureError):
        demux_map.find_offset([[0] * 15], [0] * 32)
    with pytest.raises(MeasureError):
        demux_map.find_offset([[0] * 15 + [2]], [0] * 32)
    with pytest.raises(MeasureError):
        demux_map.find_offset([[0] * 16, [1] * 16], [0] * 20)
    with pytest.raises(MeasureError):
        demux_map.simulate([0] * 40, (2, 0, (0, 0)))
    with pytest.raises(MeasureError):
        demux_map.position(16)
    with pytest.raises(MeasureError):
        demux_map.output(4, 0, 0)


def test_missing_case_file_fails():
    with pytest.raises(FileNotFoundError):
        read_deck_case("no_such_demux_case.txt")


def test_lane_captures_put_each_stream_at_its_bit():
    data = list(range(400))
    edges = [1000 + t for t in range(399)]
    captures, firsts = demux_map.lane_captures(data, edges, (1, 1, (0, 0)))
    whole = [(capture, first) for capture, first in zip(captures, firsts) if None not in capture]
    assert len(whole) > 8
    for capture, first in whole:
        # the odd stream's sample 0 first, then the even one's; channel 2 holds sample 1
        assert capture[16] == first and capture[0] == first + 1 and capture[24] == first + 2
        # the even edge runs one sample behind, the odd edge beside its bit
        assert capture[32] == 1000 + first - 1 and capture[48] == 1000 + first
        assert sorted(capture[:32]) == list(range(first, first + 32))
        assert sorted(capture[32:]) == list(range(1000 + first - 1, 1000 + first + 31))
    assert [first for _, first in whole][1] - whole[0][1] == 32
