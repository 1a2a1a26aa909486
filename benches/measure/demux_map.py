"""Order of the stream bits on the 64 outputs of the demultiplexer chain."""

from itertools import product

from . import MeasureError

# Output Q[16s + 4c + k] carries stream s, CML channel c and demux_cmos output k.
# Channels 0 and 1 are outputs Q0 and Q1 of the second-stage cell on the first
# stage's Q0, channels 2 and 3 those of the cell on its Q1, so channel c holds
# every fourth bit from c/2 + 2(c mod 2) on, and the output holds the stream bit
# at position 4k + c/2 + 2(c mod 2) of 16 consecutive bits. The start
# states of the two div2_cml and of the clkdiv_cmos ring only move the word
# boundary, so the 16 states give the 16 rotations of that one order; the
# clock-level model below derives this.
STREAMS = ("even_data", "odd_data", "even_edge", "odd_edge")
WORD = 16
# What each stream holds at the first stage's n-th capture, in the lane's time order: (data or
# edge, offset), for data bit 2n + offset or the edge sample after that bit. The stage captures
# about 75 ps after CKD rises. By then latch R of the even data and the odd edge's second
# retiming latch, both open while CKD is high, have taken their new values, while latch R of the
# odd data and the even edge's second latch hold theirs. So an even edge comes one capture after
# its bit, and the edges run one bit behind the data.
FIRST_STAGE = (("data", 1), ("data", 0), ("edge", -1), ("edge", 0))


def output(stream, channel, k):
    """Index of the output that carries stream `stream`, CML channel `channel`, demux_cmos output `k`."""
    for name, value, top in (("stream", stream, 4), ("channel", channel, 4), ("k", k, 4)):
        if not isinstance(value, int) or not 0 <= value < top:
            raise MeasureError(f"{name} must be an integer from 0 to {top - 1}, not {value!r}")
    return WORD * stream + 4 * channel + k


def position(column):
    """Position within the 16-bit word of the bit on column 4c + k of a stream's outputs."""
    if not isinstance(column, int) or not 0 <= column < WORD:
        raise MeasureError(f"column must be an integer from 0 to 15, not {column!r}")
    channel, k = divmod(column, 4)
    return 4 * k + channel // 2 + 2 * (channel % 2)


def stream_order():
    """Positions of the 16 columns (4c + k) of one stream within its word."""
    return [position(column) for column in range(WORD)]


def stream_orders():
    """Every order that a start state can give; one, because start states only rotate the word."""
    orders = []
    for state in start_states():
        order = model_order(state)
        if order not in orders:
            orders.append(order)
    return orders


def start_states():
    """(CK2 before the first CKD edge, CK4 before it, ring A and C) for every possible start."""
    return list(product((0, 1), (0, 1), ((0, 0), (1, 0), (1, 1), (0, 1))))


def simulate(bits, state):
    """Words of one stream from the clock-level model of the chain.

    bits[n] is the stream bit held at the n-th rising edge of CKD, where the
    first stage captures. Returns one list a word, in column order 4c + k, of
    the indices n that the outputs hold; None where a latch still holds its
    power-up state.
    """
    ck2, ck4, (ring_a, ring_c) = state
    if ck2 not in (0, 1) or ck4 not in (0, 1) or ring_a not in (0, 1) or ring_c not in (0, 1):
        raise MeasureError(f"start state {state!r} is not of the form (0|1, 0|1, (0|1, 0|1))")

    # first stage: latch C takes the falling edge of CK2, latch A the rising one
    first_c = None
    first_q = (None, None)
    # second stage, one cell on each first-stage output
    second_c = [None, None]
    second_q = [(None, None), (None, None)]
    # CMOS 1:4: samples of bits 0 to 2 and the output register
    samples = [None, None, None]
    words = []

    for n in range(len(bits)):
        ck2 ^= 1
        if ck2:
            first_q = (first_c, n)
            continue
        first_c = n

        # CK4 toggles after each falling edge of CK2 and captures the first stage's outputs
        ck4 ^= 1
        if not ck4:
            second_c = [first_q[0], first_q[1]]
            continue
        second_q = [(second_c[j], first_q[j]) for j in range(2)]

        # the CMOS clock rises with CK4, and its phases sample the channels that this edge set
        channels = [second_q[0][0], second_q[0][1], second_q[1][0], second_q[1][1]]
        ring_a, ring_c = 1 - ring_c, ring_a
        rose = (ring_a and not ring_c, ring_a and ring_c, not ring_a and ring_c, not ring_a and not ring_c)
        for k in range(3):
            if rose[k]:
                samples[k] = list(channels)
        if rose[3]:
            register = samples + [list(channels)]
            words.append([None if register[k] is None else register[k][c]
                          for c in range(4) for k in range(4)])
    return words


def model_order(state, bits=200):
    """Column positions that the model gives for a start state, from its first complete word."""
    for word in simulate(list(range(bits)), state):
        if None not in word:
            first = min(word)
            order = [n - first for n in word]
            if sorted(order) != list(range(WORD)):
                raise MeasureError(f"start state {state} gives a word of non-consecutive bits: {word}")
            return order
    raise MeasureError(f"no complete word in {bits} bits")


def rotations(bits=200):
    """{start state: index mod 16 of the stream bit at position 0 of every word}."""
    found = {}
    for state in start_states():
        for word in simulate(list(range(bits)), state):
            if None not in word:
                found[state] = min(word) % WORD
                break
    return found


def stream_bits(columns):
    """The 16 outputs of a stream, columns 4c + k, put back in stream order."""
    if len(columns) != WORD:
        raise MeasureError(f"a stream word has 16 columns, not {len(columns)}")
    ordered = [None] * WORD
    for column, value in enumerate(columns):
        ordered[position(column)] = value
    return ordered


def find_offset(words, sent):
    """Best alignment of received words of one stream with the bits sent: (errors, compared, offset).

    words holds 16 columns (4c + k) a word; word w is compared with sent[16w + offset :]
    for every offset that fits, and the offset with the fewest errors wins.
    """
    if not len(words):
        raise MeasureError("no words to align")
    ordered = [stream_bits(list(word)) for word in words]
    for word in ordered:
        for value in word:
            if value not in (0, 1):
                raise MeasureError(f"bits must be 0 or 1, not {value!r}")
    length = WORD * len(ordered)
    if len(sent) < length:
        raise MeasureError(f"{len(sent)} bits sent cannot cover {len(ordered)} words")
    best = None
    for offset in range(len(sent) - length + 1):
        errors = sum(int(value != sent[WORD * w + p + offset])
                     for w, word in enumerate(ordered) for p, value in enumerate(word))
        if best is None or errors < best[0]:
            best = (errors, length, offset)
    return best


def lane_captures(data, edges, state):
    """The 64 outputs at every word of the clock-level model for a start state, and each word's first bit.

    data[t] is bit t and edges[t] the edge sample after it, in time order. Output 16s + 4c + k
    of each capture holds its stream's value (FIRST_STAGE), None where a latch still holds its
    power-up state or the bit lies outside the lists. The first bit is the earliest data bit
    that the word carries, None where a data output holds no bit.
    """
    def value(stream, n):
        if n is None:
            return None
        kind, offset = FIRST_STAGE[stream]
        values = data if kind == "data" else edges
        t = 2 * n + offset
        return values[t] if 0 <= t < len(values) else None

    captures = []
    firsts = []
    for word in simulate(list(range(len(data) // 2)), state):
        captures.append([value(stream, n) for stream in range(len(STREAMS)) for n in word])
        known = None not in word
        firsts.append(min(2 * n + offset for n in word for _, offset in FIRST_STAGE[:2]) if known else None)
    return captures, firsts
