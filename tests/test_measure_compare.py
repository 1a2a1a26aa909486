import numpy as np
import pytest

from measure import MeasureError
from measure.compare import align, edge_errors

WIDTH = 32


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def captured(sent, order, offset, cycles, seed=1):
    """Words as the demultiplexer delivers them, with random bits outside the sent sequence."""
    rng = np.random.default_rng(seed)
    words = rng.integers(0, 2, (cycles, WIDTH))
    for cycle in range(cycles):
        for column, position in enumerate(order):
            index = cycle * WIDTH + position - offset
            if 0 <= index < len(sent):
                words[cycle, column] = sent[index]
    return words


@pytest.fixture
def case():
    sent = prbs7(500)
    orders = [np.arange(WIDTH), np.random.default_rng(7).permutation(WIDTH), np.arange(WIDTH)[::-1]]
    return sent, orders


def test_aligned_words_have_no_errors(case):
    sent, orders = case
    words = captured(sent, orders[1], offset=37, cycles=20)

    # whole words inside: cycles 2 to 15
    assert align(words, sent, orders, max_latency=100) == (0, 14 * WIDTH, 1, 37)


def test_errors_are_counted_inside_the_sent_bits_only(case):
    sent, orders = case
    words = captured(sent, orders[2], offset=5, cycles=20)
    for cycle, column in ((3, 0), (7, 31), (9, 4)):
        words[cycle, column] ^= 1
    words[19, 0] ^= 1
    assert align(words, sent, orders, max_latency=100) == (3, 14 * WIDTH, 2, 5)


def test_a_period_of_the_pattern_inside_the_latency_range_is_a_tie(case):
    sent, orders = case
    words = captured(sent, orders[1], offset=2, cycles=12)
    assert align(words, sent, orders, max_latency=128)[3] == 2
    with pytest.raises(MeasureError, match="no alignment.*tie"):
        align(words, sent, orders, max_latency=129)


def test_random_words_do_not_align(case):
    sent, orders = case
    words = np.random.default_rng(3).integers(0, 2, (20, WIDTH))
    with pytest.raises(MeasureError, match="no alignment"):
        align(words, sent, orders, max_latency=100)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda words, sent, orders: (words * 2, sent, orders), "words"),
        (lambda words, sent, orders: (words, sent[:10], orders), "no whole word"),
        (lambda words, sent, orders: (words, sent, [orders[0][:-1]]), "permutation"),
        (lambda words, sent, orders: (words, sent, [orders[0], orders[0].copy()]), "repeats"),
        (lambda words, sent, orders: (words, sent, []), "no slot orders"),
    ],
)
def test_align_rejects_bad_input(case, change, message):
    sent, orders = case
    words = captured(sent, orders[0], offset=0, cycles=4)
    with pytest.raises(MeasureError, match=message):
        align(*change(words, sent, orders), max_latency=10)


def test_edge_errors():
    data = [0, 0, 1, 1, 1, 0]
    assert edge_errors(data, [0, 1, 1, 0, 1]) == (1, 3)
    assert edge_errors(data, [0, 0, 1, 1, 0]) == (0, 3)
    assert edge_errors(data, [1, 0, 0, 0, 1]) == (3, 3)


def test_edge_errors_reject_bad_input():
    with pytest.raises(MeasureError, match="one fewer"):
        edge_errors([0, 0, 1], [0, 1, 1])
    with pytest.raises(MeasureError, match="no two equal"):
        edge_errors([0, 1, 0, 1], [0, 1, 0])
    with pytest.raises(MeasureError, match="edge bits"):
        edge_errors([0, 0, 1], [0, 2])
