"""Comparison of the demultiplexed words with the bits sent."""

from fractions import Fraction

import numpy as np

from . import MeasureError

# a best match with more errors than this share is no alignment at all
MAX_ERROR_SHARE = Fraction(1, 10)


def _bits(values, name, ndim):
    array = np.asarray(values)
    if array.ndim != ndim or not array.size:
        raise MeasureError(f"{name} must be a non-empty {ndim}-D array of bits")
    if not np.isin(array, (0, 1)).all():
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def align(words, sent, orders, max_latency):
    """Best match of the words to the sent bits: (errors, bits, order index, offset).

    Column j of word c holds sent bit c * width + order[j] - offset, where width
    is the number of columns and offset runs from 0 to max_latency. Only whole
    words that fall inside the sent sequence are compared. Note that a periodic
    pattern matches again one period later, so max_latency must stay below its
    period.
    """
    words = _bits(words, "words", 2)
    sent = _bits(sent, "sent bits", 1)
    cycles, width = words.shape
    if not (isinstance(max_latency, (int, np.integer)) and max_latency >= 0):
        raise MeasureError(f"max latency {max_latency!r} is not a count of bits")

    checked = []
    for number, order in enumerate(orders):
        order = np.asarray(order)
        if order.shape != (width,) or sorted(order.tolist()) != list(range(width)):
            raise MeasureError(f"order {number} is not a permutation of the {width} columns")
        if any((order == other).all() for other in checked):
            raise MeasureError(f"order {number} repeats an earlier order")
        checked.append(order)
    if not checked:
        raise MeasureError("no slot orders given")

    starts = np.arange(cycles) * width
    results = []
    for number, order in enumerate(checked):
        for offset in range(max_latency + 1):
            whole = (starts - offset >= 0) & (starts - offset + width <= sent.size)
            if not whole.any():
                continue
            index = starts[whole, None] + order[None, :] - offset
            errors = int((words[whole] != sent[index]).sum())
            results.append((Fraction(errors, index.size), errors, index.size, number, offset))
    if not results:
        raise MeasureError("no whole word falls inside the sent bits")

    results.sort(key=lambda result: result[0])
    best = results[0]
    if len(results) > 1 and results[1][0] == best[0]:
        raise MeasureError(
            f"no alignment: order {best[3]} offset {best[4]} and order {results[1][3]} "
            f"offset {results[1][4]} tie at {best[1]} errors in {best[2]} bits"
        )
    if best[0] > MAX_ERROR_SHARE:
        raise MeasureError(
            f"no alignment: the best match (order {best[3]}, offset {best[4]}) "
            f"has {best[1]} errors in {best[2]} bits"
        )
    return best[1], best[2], best[3], best[4]


def edge_errors(data_bits, edge_bits):
    """Edge samples that differ from two equal data bits around them: (violations, checked).

    edge_bits[k] is the sample taken between data_bits[k] and data_bits[k + 1].
    """
    data = _bits(data_bits, "data bits", 1)
    edge = _bits(edge_bits, "edge bits", 1)
    if edge.size != data.size - 1:
        raise MeasureError(
            f"{edge.size} edge bits for {data.size} data bits (must be one fewer)"
        )
    steady = data[:-1] == data[1:]
    checked = int(steady.sum())
    if not checked:
        raise MeasureError("no two equal data bits in a row, so no edge sample can be checked")
    return int((edge[steady] != data[:-1][steady]).sum()), checked
