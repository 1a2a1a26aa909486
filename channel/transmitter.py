"""Bench transmitter of the lane benches: a seeded PRBS7 and an ideal pattern source."""

UI = 100e-12
EDGE = 30e-12
SWING = 0.8                   # V peak to peak differential into 100 ohm
SOURCE_RESISTANCE = 50.0      # ohm per side
PIN_CAPACITANCE = 200e-15     # per pin
COUPLING_CAPACITANCE = 100e-9
SEED = 0x7F
DELAY = 1e-9


def prbs7(n, seed=SEED):
    """The first n bits of PRBS7 (x^7 + x^6 + 1) as a list of 0 and 1.

    Bit b[k] = b[k-6] xor b[k-7]. The seed holds the seven bits before the first one, b[-1] in
    its bit 0 up to b[-7] in its bit 6, and must not be zero. With the default seed 0x7F the
    sequence starts 0, 0, 0, 0, 0, 0, 1 and repeats every 127 bits.
    """
    if not isinstance(n, int) or n < 0:
        raise ValueError(f"prbs7: bit count must be a non-negative integer, got {n!r}")
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"prbs7: seed must be 1 to 127, got {seed!r}")
    history = [(seed >> k) & 1 for k in range(7)]   # history[k] is b[-1-k]
    bits = []
    for _ in range(n):
        bit = history[5] ^ history[6]
        bits.append(bit)
        history = [bit] + history[:6]
    return bits


def pwl_points(levels, ui=UI, edge=EDGE, delay=DELAY):
    """Knots (time, value) of a PWL waveform that starts at 0 and then takes each level for one UI.

    The ramp into level k is `edge` long and centred on delay + k * ui. The waveform holds the
    last level, so a single pulse is levels = [amplitude, 0].
    """
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("pwl_points: no levels")
    if not 0 < edge < ui:
        raise ValueError(f"pwl_points: edge {edge} must be positive and shorter than the UI {ui}")
    if delay < edge / 2:
        raise ValueError(f"pwl_points: delay {delay} must be at least half the edge, {edge / 2}")
    points = [(0.0, 0.0)]
    previous = 0.0
    for k, level in enumerate(levels):
        if level != previous:
            boundary = delay + k * ui
            points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, level))
            previous = level
    if points[1:2] and points[1][0] == 0.0:
        points.pop(0)
    return points


def pwl_text(points, per_line=4):
    pairs = [f"{time:.12g} {value + 0.0:.6g}" for time, value in points]
    lines = ["+ " + "  ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(\n" + "\n".join(lines) + "\n+ )"


def behavioural_pwl(points, per_line=4):
    """Expression of a B-source that follows the same knots as pwl_text, in time.

    A B-source sets no breakpoints, so the simulator's step follows the circuit alone and not
    every corner of the pattern. Past its last knot a B-source's pwl goes on along the last
    segment, so a knot one second later holds the last level.
    """
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    pairs = [f"{time:.12g},{value + 0.0:.6g}" for time, value in points]
    lines = ["+ " + ", ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(time,\n" + ",\n".join(lines) + "\n+ )"


def transmitter_lines(name, bits, ui=UI, edge=EDGE, delay=DELAY):
    """SPICE text of the subcircuit `.subckt name OUTP OUTN` that sends `bits` (0 and 1).

        bits = prbs7(254)
        deck += transmitter_lines("tx", bits, delay=1e-9)
        deck += "xtx txp txn tx\nxch txp txn rxp rxn channel\n"

    Each side is an ideal pattern source (plus or minus 0.4 V open circuit), 50 ohm, 200 fF to
    ground at the pin and a 100 nF board coupling capacitor. OUTP and OUTN are the board side
    of the coupling capacitors and connect straight to the channel's INP and INN. Into a 100 ohm
    differential load the swing is 800 mVppd.

    ui and edge are in seconds. Edges are linear ramps of `edge` from 0 to 100 % (30 ps, so
    18 ps from 20 to 80 %), centred on the bit boundaries: bit k starts at delay + k * ui at
    the 50 % level, and its centre leaves the pins at delay + (k + 0.5) * ui. Until the first
    ramp the source sits at its mean, 0 V differential, so the coupling capacitors start at
    their operating point, and the balanced PRBS keeps them there. delay must be at least
    edge / 2. After the last bit the source holds its level.
    """
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("transmitter_lines: bits must be a non-empty list of 0 and 1")
    amplitude = SWING / 2
    positive = pwl_points([amplitude if bit else -amplitude for bit in bits], ui, edge, delay)
    negative = [(time, -value) for time, value in positive]
    return "\n".join([
        f".subckt {name} OUTP OUTN",
        f"bp srcp 0 v = {behavioural_pwl(positive)}",
        f"bn srcn 0 v = {behavioural_pwl(negative)}",
        f"rp srcp padp {SOURCE_RESISTANCE:g}",
        f"rn srcn padn {SOURCE_RESISTANCE:g}",
        f"cp padp 0 {PIN_CAPACITANCE:g}",
        f"cn padn 0 {PIN_CAPACITANCE:g}",
        f"cacp padp OUTP {COUPLING_CAPACITANCE:g}",
        f"cacn padn OUTN {COUPLING_CAPACITANCE:g}",
        f".ends {name}",
        "",
    ])
