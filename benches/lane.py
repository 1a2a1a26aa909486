#!/usr/bin/env python3
"""lane bench: the whole transistor lane carrying PRBS7 through the channel at one corner."""

import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Bytecode caches would land in the project, outside SIGNOFF_DIR
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))

import lane_codes  # noqa: E402
import spice  # noqa: E402
import transmitter  # noqa: E402
from measure import MeasureError, compare, demux_map, energy, eye, margins, netlist, timing  # noqa: E402
from measure.devices import max_device_voltage  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

LANE = ROOT / "circuits" / "lane.sp"
CHANNEL = ROOT / "channel" / "channel.sp"

UI = 100e-12
PERIOD = 2 * UI
BIT_RATE = 1 / UI
IREF = 100e-6
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Bench sources
CLOCK_SWING = 0.15          # V per side, 600 mVppd
CLOCK_EDGE = 30e-12
CLOCK_COUPLING = 10e-12
CLOCK_START = 0.0
OUTPUT_LOAD = 10e-15        # logic input and wire, per output
TX_DELAY = 0.3e-9          # the channel's own 3.5 ns lets the clocks settle first
VDD_RAMP = 0.3e-9

# Lane run: PRBS7 bits sent, simulated time and the words compared
LANE_BITS = 420
# The first whole word of data reaches the outputs about 12.6 ns in, and at most one CK312
# period later at another phase; eight more words give the 254 compared bits that the rows ask,
# and one more CK312 period keeps them when a slower corner adds latency.
LANE_STOP = 40.237e-9
SETTLE = 6e-9               # words and eyes are read after this: bias, clock coupling, demultiplexer start-up
MAX_LATENCY = 126           # below the PRBS7 period, so one alignment fits
MIN_CAPTURES = 40           # first-stage captures of a stream that its margins need

# Characterisation runs
PULSE_BIT = 25
PULSE_TAIL_BITS = 60
PULSE_STOP = 7.537e-9
MIN_PULSE = 5e-3
CLOCK_CODES = (0, 16, 32, 48)
CLOCK_STOP = 2.437e-9
TAP_START = 1.5e-9          # clock coupling settled to a few ps
TAP_BIT = 12
TAP_POSTCURSORS = 8
TAU_CODES = 8
FULL_CODE = 31
L1_SWING = 0.12             # V per side about the L1 common mode
LATCH_CLOCK_SWING = 0.15    # V per side at the latch-clock level


@dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC")
               if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"environment lacks {', '.join(missing)}; run through signoff")
    corner = Corner(os.environ.get("SIGNOFF_CORNER", "unnamed"), float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_VCC"]), Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist, LANE, CHANNEL):
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    return corner


# Lane netlist

def lane_subcircuit():
    return netlist.subcircuit(LANE.read_text(), "lane", str(LANE))


def part(names, copy="", shared=()):
    """Instance lines of some lane blocks, at top level with the lane's own net names.

    A copy gets its own instance and net names, the supplies and the shared nets aside.
    """
    _, instances = lane_subcircuit()
    keep = set(SUPPLY_NETS) | set(shared)
    chosen = []
    for name in names:
        if name not in instances:
            raise MeasureError(f"{LANE}: no instance {name}")
        tokens = instances[name].split()
        last = max(i for i, token in enumerate(tokens) if "=" not in token)
        tokens = [tokens[0]] + [LANE_SUPPLIES.get(token, token) for token in tokens[1:last]] + tokens[last:]
        if copy:
            last = max(i for i, token in enumerate(tokens) if "=" not in token)
            nodes = [node if node in keep else node + copy for node in tokens[1:last]]
            tokens = [tokens[0] + copy] + nodes + tokens[last:]
        chosen.append(" ".join(tokens))
    return "\n".join(chosen)


# Starting guesses for the operating point. From 0 V on every net, Newton's first steps put
# the HBTs' bases far above their collectors and emitters, the self-heating model gets NaN,
# and only slow gmin stepping finds the answer. So every CML load node (an rppd to VCC)
# starts at VCC - 0.15 V, the reference lines at their nominal values, and every latch and
# divider in a decided state, P high: a latch that holds has its balanced state as a third
# solution, and a divider that starts there may not toggle for nanoseconds.
LOAD_GUESS = 0.15
VBE_GUESS = 0.85
HIGH = lambda corner: corner.vcc
LOW = lambda corner: corner.vcc - 2 * L1_SWING
CELL_GUESSES = {
    "latch": {"qp": HIGH, "qn": LOW},
    "demux_cml": {"ap": HIGH, "an": LOW, "q1p": HIGH, "q1n": LOW, "cp": HIGH, "cn": LOW,
                  "lp": HIGH, "ln": LOW, "q0p": HIGH, "q0n": LOW},
    "div2_cml": {"mp": HIGH, "mn": LOW, "sp": HIGH, "sn": LOW},
    "bias": {"iref": lambda corner: 0.9, "vbn": lambda corner: 0.9, "vbl": lambda corner: 0.49,
             "vcas": lambda corner: 0.52 * corner.vcc, "vterm": lambda corner: corner.vcc - 0.75},
}


def start_state(corner, top_lines):
    """.nodeset lines for the blocks that the top-level instance lines place."""
    text = corner.netlist.read_text() + "\n" + LANE.read_text()
    guess = {}
    resistors = [(device.terminals["1"], device.terminals["2"])
                 for device in netlist.devices(text, top_lines, ["rppd"], str(corner.netlist))]
    # CML loads hang from VCC directly or through a shared resistor
    level = {VCC: corner.vcc}
    for _ in range(2):
        for first, second in resistors:
            for near, far in ((first, second), (second, first)):
                if near in level and far not in level and far not in ("0", "vss"):
                    level[far] = level[near] - LOAD_GUESS
    transistors = netlist.devices(text, top_lines, ["npn13g2"], str(corner.netlist))
    collectors = {device.terminals["c"] for device in transistors}
    guess.update({node: value for node, value in level.items() if node in collectors and node != VCC})

    lane_ports, lane_inner = lane_subcircuit()
    for line in top_lines:
        tokens = line.lower().split()
        last = max(i for i, token in enumerate(tokens) if "=" not in token)
        if tokens[last] == "lane":
            top = dict(zip(lane_ports, tokens[1:last]))
            placed = [(f"{tokens[0]}.{name}", statement.split(), top, f"{tokens[0]}.")
                      for name, statement in lane_inner.items()]
        else:
            placed = [(tokens[0], tokens, {}, "")]
        for path, words, ports_above, prefix in placed:
            end = max(i for i, word in enumerate(words) if "=" not in word)
            cell = words[end]
            if cell not in CELL_GUESSES:
                continue
            ports = netlist.subcircuit(text, cell, str(corner.netlist))[0]
            for port, node in zip(ports, words[1:end]):
                if port in CELL_GUESSES[cell]:
                    flat = ports_above.get(node, f"{prefix}{node}") if node not in ("0", "gnd") else "0"
                    guess[flat] = CELL_GUESSES[cell][port](corner)
            for port, value in CELL_GUESSES[cell].items():
                if port not in ports:
                    guess[f"{path}.{port}"] = value(corner)
    # Then emitters one Vbe under the highest base, down cascodes and followers, and nets
    # behind a resistor that carries little current (a termination leg, a filter's series
    # resistor) at the level of the other end. A resistor to ground marks a divider, whose
    # middle is left alone.
    grounded = {node for first, second in resistors for node in (first, second)
                if {first, second} & {"0", "vss"}}
    known = dict(guess, **{VCC: corner.vcc, VDD: corner.vdd})
    for _ in range(4):
        found = {}
        for device in transistors:
            base, emitter = device.terminals["b"], device.terminals["e"]
            if base in known and emitter not in known and emitter not in SUPPLY_NETS:
                found[emitter] = max(found.get(emitter, -1.0), known[base] - VBE_GUESS)
        for first, second in resistors:
            for near, far in ((first, second), (second, first)):
                if near in known and near not in (VCC, VDD) and far not in known \
                        and far not in grounded and far not in SUPPLY_NETS and far not in found:
                    found[far] = known[near]
        if not found:
            break
        known.update(found)
        guess.update(found)
    guess.pop("0", None)
    return "\n".join(f".nodeset v({node})={value:.4f}" for node, value in sorted(guess.items()))


# The supplies' top-level nets are not named vcc and vdd: ngspice takes such a node for the
# parameter of the same name in an instance line of about 90 nodes or more (the lane's).
VCC, VDD = "vccpin", "vddpin"
SUPPLY_NETS = (VCC, VDD, "vss", "0")
LANE_SUPPLIES = {"vcc": VCC, "vdd": VDD}
BIAS_NETS = ("vbn", "vbl", "vcas")


def code_sources(prefix, value, width, vdd, copy=""):
    return "\n".join(f"v{prefix.lower()}{i}{copy} {prefix}{i}{copy} 0 {vdd if bit else 0}"
                     for i, bit in enumerate(lane_codes.bits(value, width)))


def pi_sources(prefix, code, vdd):
    i_negative, q_negative, cells = lane_codes.pi_lines(code)
    lines = [f"v{prefix.lower()}i {prefix}I 0 {vdd if i_negative else 0}",
             f"v{prefix.lower()}q {prefix}Q 0 {vdd if q_negative else 0}"]
    lines += [f"v{prefix.lower()}{j} {prefix}{j} 0 {vdd if cell else 0}" for j, cell in enumerate(cells)]
    return "\n".join(lines)


def clock_sources():
    """5 GHz I and Q from 50 ohm per side, 30 ps edges, AC coupled; Q lags I by 50 ps."""
    high = PERIOD / 2 - CLOCK_EDGE
    lines = []
    for name, delay in (("ckip", 0.0), ("ckqp", UI / 2)):
        negative = name[:-1] + "n"
        start = CLOCK_START + delay
        lines += [
            f"v{name} {name}s 0 pulse(-{CLOCK_SWING} {CLOCK_SWING} {start:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} {PERIOD:g})",
            f"v{negative} {negative}s 0 pulse({CLOCK_SWING} -{CLOCK_SWING} {start:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} {PERIOD:g})",
            f"r{name} {name}s {name}c 50",
            f"r{negative} {negative}s {negative}c 50",
            f"c{name} {name}c {name.upper()} {CLOCK_COUPLING:g}",
            f"c{negative} {negative}c {negative.upper()} {CLOCK_COUPLING:g}",
        ]
    return "\n".join(lines)


def supplies(corner, iref=IREF, vdd_ramp=False):
    """Supplies and the reference current. vdd may ramp up from 0 V, which starts the CMOS's
    dynamic nodes in a known state; their operating point with vdd on has no unique answer."""
    vdd = f"pwl(0 0 {VDD_RAMP:g} {corner.vdd})" if vdd_ramp else f"{corner.vdd}"
    return f"""\
vvcc {VCC} 0 {corner.vcc}
vvdd {VDD} 0 {vdd}
vvss VSS 0 0
iiref 0 IREF {iref:g}
riref IREF 0 10meg"""


# Gear integration: with the trapezoidal rule the lane's transient rang and took about three
# times the Newton iterations a time point. rshunt gives the dynamic CMOS nodes a defined
# level at the operating point (1 Gohm, 2 us on a few fF).
OPTIONS = ".options method=gear rshunt=1e9"


def deck(corner, title, body):
    return f"""* {title} at {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"
.include "{CHANNEL}"
{OPTIONS}
{body}
.end
"""


def write(corner, name, text):
    path = corner.folder / name
    path.write_text(text)
    return path


OP_FAILURE = re.compile(r"op failed|operating point|timestep too small|no convergence", re.IGNORECASE)


def run_deck(corner, name, title, body):
    """Writes and runs deck NAME.sp and reads NAME.raw.

    Where the operating point fails with the starting guesses, the deck runs once more without
    them: at slow_hot the clock path at PI code 0 failed with them and converged from 0 V.
    """
    raw_path = corner.folder / f"{name}.raw"
    path = write(corner, f"{name}.sp", deck(corner, title, body))
    try:
        spice.run(path, raw_path)
    except MeasureError as error:
        lines = body.splitlines()
        plain = [line for line in lines if not line.startswith(".nodeset")]
        if len(plain) == len(lines) or not OP_FAILURE.search(str(error)):
            raise
        path = write(corner, f"{name}.sp", deck(corner, f"{title}, no starting guesses", "\n".join(plain)))
        spice.run(path, raw_path)
    return read_raw(raw_path)


# Characterisation: pulse at the latch D input

def pulse_response(corner):
    """Pulse of one bit at the latch D input, taps at code 0.

    Two copies of the front end see the same PRBS7 but for one bit, and the pulse is the
    difference of their summer outputs. That is the bit's own contribution at the operating
    point the lane sees, AC coupling and compression included.
    """
    bits = transmitter.prbs7(PULSE_BIT + PULSE_TAIL_BITS)
    flipped = list(bits)
    flipped[PULSE_BIT] ^= 1
    ones, zeros = (bits, flipped) if bits[PULSE_BIT] else (flipped, bits)
    cm = corner.vcc - 1.0
    front = ['xpadp', 'xpadn', 'xterm', 'xbias', 'xctle', 'xsume', 'xsumo', 'xdte', 'xdto',
             'xfbmux', 'xiird', 'xiirdac', 'xiirf', 'xlde', 'xldo', 'xlee', 'xleo']
    held = []
    for copy in ("", "_b"):
        held += [f"vckdp{copy} ckdp{copy} 0 {cm + 0.15:.4f}", f"vckdn{copy} ckdn{copy} 0 {cm - 0.15:.4f}",
                 f"vckep{copy} ckep{copy} 0 {cm + 0.15:.4f}", f"vcken{copy} cken{copy} 0 {cm - 0.15:.4f}",
                 f"vrep{copy} rep{copy} 0 {corner.vcc - 0.24:.4f}", f"vren{copy} ren{copy} 0 {corner.vcc:.4f}",
                 f"vrop{copy} rop{copy} 0 {corner.vcc - 0.24:.4f}", f"vron{copy} ron{copy} 0 {corner.vcc:.4f}"]
    held = "\n".join(held)
    front_lines = part(front) + "\n" + part(front, "_b")
    codes = "\n".join(code_sources(prefix, value, width, corner.vdd, copy)
                      for copy in ("", "_b")
                      for prefix, value, width in (("TC", 16, 5), ("DTC", 0, 5), ("IIRC", 0, 5), ("TAUC", 0, 3)))
    body = f"""{transmitter.transmitter_lines('txone', ones, UI, transmitter.EDGE, TX_DELAY)}
{transmitter.transmitter_lines('txzero', zeros, UI, transmitter.EDGE, TX_DELAY)}
xtx txp txn txone
xch txp txn RXP RXN channel
xtx_b txp_b txn_b txzero
xch_b txp_b txn_b rxp_b rxn_b channel
{supplies(corner)}
iiref_b 0 iref_b {IREF:g}
riref_b iref_b 0 10meg
{front_lines}
{start_state(corner, front_lines.splitlines())}
{codes}
* latch clocks held, DT inputs held: the taps are at code 0
{held}
.save v(sep) v(sen) v(sep_b) v(sen_b) v(ctp) v(ctn)
.tran 2p {PULSE_STOP:g}
"""
    raw = run_deck(corner, "pulse", "pulse response", body)
    t = raw.time
    pulse = (raw.vector("v(sep)") - raw.vector("v(sen)")) - (raw.vector("v(sep_b)") - raw.vector("v(sen_b)"))
    launch = TX_DELAY + PULSE_BIT * UI
    after = t > launch
    peak = int(np.argmax(np.where(after, pulse, -np.inf)))
    if pulse[peak] < MIN_PULSE:
        raise MeasureError(f"pulse run shows no positive pulse above {MIN_PULSE * 1e3:g} mV at the summer output")
    t_peak = float(t[peak])
    if t_peak > t[-1] - (TAP_POSTCURSORS + 1) * UI:
        raise MeasureError("pulse peak too late to measure its post-cursors")
    cursors = timing.sample(t, pulse, t_peak + UI * np.arange(-1, TAP_POSTCURSORS + 1))
    settled = t > launch - 2e-9
    ctle = raw.vector("v(ctp)") - raw.vector("v(ctn)")
    return {
        "peak_delay": t_peak - launch,
        "precursor": float(cursors[0]),
        "main": float(cursors[1]),
        "post": [float(value) for value in cursors[2:]],
        "ctle_cm": float((0.5 * (raw.vector("v(ctp)") + raw.vector("v(ctn)")))[settled].mean()),
        "ctle_swing": float(np.abs(ctle[settled]).mean()),
    }


# Characterisation: sampling instant against the interpolator code

# The data clock path with every load that CKD drives, and the edge interpolator as the clock
# receivers' second load; the edge clock driver and the edge latches are left out.
CLOCK_PART = ['xbias', 'xclkin', 'xpid', 'xpie', 'xckd', 'xlde', 'xldo', 'xlre', 'xlro',
              'xlee1', 'xlee2', 'xleo1', 'xleo2', 'xfbmux', 'xdiv1']


def clock_instants(corner):
    """Rising CKD instants (mod 200 ps) at the data latches for CLOCK_CODES."""
    cm = corner.vcc - 0.12
    instants = {}
    for code in CLOCK_CODES:
        body = f"""{supplies(corner)}
{clock_sources()}
{part(CLOCK_PART)}
{start_state(corner, part(CLOCK_PART).splitlines())}
{pi_sources('PD', code, corner.vdd)}
{pi_sources('PE', (code + 16) % 64, corner.vdd)}
* latch inputs held at the summer's level, edge latch outputs at L1
vsep sep 0 {cm - 0.1:.4f}
vsen sen 0 {cm - 0.2:.4f}
vsop sop 0 {cm - 0.1:.4f}
vson son 0 {cm - 0.2:.4f}
veep eep 0 {corner.vcc:.4f}
veen een 0 {corner.vcc - 2 * L1_SWING:.4f}
veop eop 0 {corner.vcc:.4f}
veon eon 0 {corner.vcc - 2 * L1_SWING:.4f}
.save v(ckdp) v(ckdn)
.tran 2p {CLOCK_STOP:g}
"""
        raw = run_deck(corner, f"clock{code}", f"clock path at code {code}", body)
        t = raw.time
        ckd = raw.vector("v(ckdp)") - raw.vector("v(ckdn)")
        rising = timing.crossings(t, ckd, 0.0, +1)
        rising = rising[rising > CLOCK_STOP - 3 * PERIOD]
        if rising.size < 2:
            raise MeasureError(f"clock path at code {code}: CKD does not toggle")
        instants[code] = float(rising[-1] % PERIOD)
    return instants


def sampling_instant(instants, code):
    """Rising CKD instant mod 200 ps at any code, interpolated within its quadrant."""
    quadrant = code // 16
    start = instants[16 * quadrant]
    stop = instants[(16 * quadrant + 16) % 64]
    span = (stop - start) % PERIOD
    return (start + (code % 16) / 16 * span) % PERIOD


def pick_pi_code(instants, peak_time):
    """The code whose sampling instant lies nearest the pulse peak, modulo one UI."""
    def distance(code):
        offset = (sampling_instant(instants, code) - peak_time) % UI
        return min(offset, UI - offset)
    return min(range(64), key=lambda code: (distance(code), code))


# Characterisation: DT and IIR responses at the sampling instants

TAP_PART = ['xsume', 'xsumo', 'xdte', 'xdto', 'xfbmux', 'xiird', 'xiirdac', 'xiirf']


def bench_clock(start, stop, common, swing):
    """PWL texts of a differential bench clock with 30 ps edges, rising at start + k * 200 ps."""
    points = [(0.0, -1.0)]
    rise = start
    while rise - PERIOD / 2 < stop:
        for centre, level in ((rise, 1.0), (rise + PERIOD / 2, -1.0)):
            if centre - CLOCK_EDGE / 2 > 0:
                points += [(centre - CLOCK_EDGE / 2, -level), (centre + CLOCK_EDGE / 2, level)]
        rise += PERIOD
    positive = transmitter.pwl_text([(time, common + swing * level) for time, level in points])
    negative = transmitter.pwl_text([(time, common - swing * level) for time, level in points])
    return positive, negative


def held_pulse(on, off, high, low):
    """PWL text of a level that is high from on to off, with 20 ps edges."""
    return transmitter.pwl_text([(0.0, low), (on - 10e-12, low), (on + 10e-12, high),
                                 (off - 10e-12, high), (off + 10e-12, low)])


def tap_responses(corner, pulse):
    """Summer output change k UI after one isolated decision of 1, for the DT tap and for the IIR tap.

    Bench sources stand for the latches: latch D's output changes 20 ps after its clock edge,
    latch R's 35 ps after, and the fbmux selects on a bench clock. One copy of the tap blocks
    runs for the DT tap at code 31 and one for each IIR time constant at IIR code 31. The
    main inputs are held, so each summer's output moves only with its taps.
    """
    high, low = corner.vcc, corner.vcc - 2 * L1_SWING
    first_rise = 1.0e-9
    n0 = 4
    decision = first_rise + n0 * PERIOD
    stop = decision + (TAP_POSTCURSORS + 2) * UI + 37e-12

    def step_pair(net, copy, on, off):
        return (f"v{net}p{copy} {net}p{copy} 0 {held_pulse(on, off, high, low)}\n"
                f"v{net}n{copy} {net}n{copy} 0 {held_pulse(on, off, low, high)}")

    ck_positive, ck_negative = bench_clock(first_rise, stop, corner.vcc - 1.0, LATCH_CLOCK_SWING)
    cases = [("dt", FULL_CODE, 0, 0)] + [(f"iir{tau}", 0, FULL_CODE, tau) for tau in range(TAU_CODES)]
    lines = [supplies(corner), part(["xbias"]), start_state(corner, part(["xbias"]).splitlines())]
    for name, dt_code, iir_code, tau in cases:
        copy = "_" + name
        lines.append(part(TAP_PART, copy, BIAS_NETS))
        lines.append(start_state(corner, part(TAP_PART, copy, BIAS_NETS).splitlines()))
        for prefix, value, width in (("DTC", dt_code, 5), ("IIRC", iir_code, 5), ("TAUC", tau, 3)):
            lines.append(code_sources(prefix, value, width, corner.vdd, copy))
        lines.append(f"vckdp{copy} ckdp{copy} 0 {ck_positive}\nvckdn{copy} ckdn{copy} 0 {ck_negative}")
        lines.append(f"vctp{copy} ctp{copy} 0 {pulse['ctle_cm']:.4f}\nvctn{copy} ctn{copy} 0 {pulse['ctle_cm']:.4f}")
        # latch D even decides 1 at the decision instant and tracks the next 0 a UI later
        lines.append(step_pair("de", copy, decision + 20e-12, decision + UI + 20e-12))
        lines.append(f"vdop{copy} dop{copy} 0 {low}\nvdon{copy} don{copy} 0 {high}")
        # latch R even holds it for two UI and feeds the odd summer's DT pair
        lines.append(step_pair("re", copy, decision + 35e-12, decision + PERIOD + 35e-12))
        lines.append(f"vrop{copy} rop{copy} 0 {low}\nvron{copy} ron{copy} 0 {high}")
    saves = " ".join(f"v(se{p}_{name}) v(so{p}_{name})" for name, *_ in cases for p in "pn")
    lines.append(f".save {saves}")
    lines.append(f".tran 2p {stop:g}")
    raw = run_deck(corner, "taps", "tap responses", "\n".join(lines))
    t = raw.time

    def response(name):
        even = raw.vector(f"v(sep_{name})") - raw.vector(f"v(sen_{name})")
        odd = raw.vector(f"v(sop_{name})") - raw.vector(f"v(son_{name})")
        values = []
        for k in range(1, TAP_POSTCURSORS + 1):
            out = odd if k % 2 else even
            # each summer against its own value before the decision
            before = decision - (1 if k % 2 else 2) * UI
            after, earlier = timing.sample(t, out, [decision + k * UI, before])
            values.append(-(after - earlier))
        return np.array(values)

    dt = response("dt")
    iir = {tau: response(f"iir{tau}") for tau in range(TAU_CODES)}
    return dt, iir


def pick_tap_codes(pulse, dt, iir):
    """IIR time constant and amplitude fitted to post-cursors 2 on, then DT to what is left of the first."""
    post = np.array(pulse["post"])
    best = None
    for tau, response in iir.items():
        shape = response[1:] / FULL_CODE
        weight = float(shape @ shape)
        if weight <= 0:
            continue
        code = int(np.clip(round(float(post[1:] @ shape) / weight), 0, FULL_CODE))
        residual = float(np.sum((post[1:] - code * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, code)
    if best is None:
        raise MeasureError("no IIR response to fit")
    _, tau, iir_code = best
    dt_step = dt[0] / FULL_CODE
    if dt_step <= 0:
        raise MeasureError(f"DT tap moves the first post-cursor by {dt[0]:.3g} V at code {FULL_CODE}")
    left = post[0] - iir_code * iir[tau][0] / FULL_CODE
    dt_code = int(np.clip(round(left / dt_step), 0, FULL_CODE))
    return dt_code, iir_code, tau


# The whole lane

STREAMS = (("rep", "ren"), ("rop", "ron"), ("eap", "ean"), ("ebp", "ebn"))
STREAM_NAMES = ("even_data", "odd_data", "even_edge", "odd_edge")


def lane_line():
    ports, _ = lane_subcircuit()
    return "xlane " + " ".join(LANE_SUPPLIES.get(port, port) for port in ports) + " lane"


def lv_devices(corner):
    text = corner.netlist.read_text() + "\n" + LANE.read_text()
    return netlist.devices(text, [lane_line()], LV_MODELS, source=f"{corner.netlist} and {LANE}")


def lane_body(corner, codes, bits, devices, iref=IREF, analysis=None):
    nodes = sorted({node for device in devices for node in device.terminals.values()} - {"0"})
    saves = ["v(xlane.sep)", "v(xlane.sen)", "v(xlane.sop)", "v(xlane.son)", "v(xlane.ckdp)", "v(xlane.ckdn)",
             "v(xlane.ckep)", "v(xlane.cken)", "v(xlane.ck2p)", "v(xlane.ck2n)", "v(ck312)", "i(vvcc)", "i(vvdd)",
             "v(iref)"]
    saves += [f"v(xlane.{p})" for pair in STREAMS for p in pair]
    saves += [f"v(q{i})" for i in range(64)]
    saves += [f"v({node})" for node in nodes if f"v({node})" not in saves]
    save_lines = "\n".join(".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8))
    loads = "\n".join(f"cq{i} Q{i} 0 {OUTPUT_LOAD:g}" for i in range(64)) + f"\nccq CK312 0 {OUTPUT_LOAD:g}"
    return f"""{transmitter.transmitter_lines('tx', bits, UI, transmitter.EDGE, TX_DELAY)}
.include "{LANE}"
xtx txp txn tx
xch txp txn RXP RXN channel
{supplies(corner, iref)}
{clock_sources()}
{code_sources('TC', codes['term'], 5, corner.vdd)}
{code_sources('DTC', codes['dt'], 5, corner.vdd)}
{code_sources('IIRC', codes['iir'], 5, corner.vdd)}
{code_sources('TAUC', codes['tau'], 3, corner.vdd)}
{pi_sources('PD', codes['pi_data'], corner.vdd)}
{pi_sources('PE', codes['pi_edge'], corner.vdd)}
{lane_line()}
{loads}
{save_lines}
{analysis}
"""


def run_lane(corner, codes, bits, devices):
    # No starting guesses: the lane's operating point converges from 0 V with rshunt, and with
    # the guesses it needed true gmin stepping at some PI codes.
    body = lane_body(corner, codes, bits, devices, analysis=f".tran 5p {LANE_STOP:g}")
    return run_deck(corner, "lane", "lane", body)


def iref_off_voltage(corner, codes, bits, devices):
    """Highest voltage on an lv device at the operating point with vcc and vdd on and IREF absent."""
    body = lane_body(corner, codes, bits, devices, iref=0, analysis=".op")
    return max_device_voltage(run_deck(corner, "iref_off", "lane with IREF absent", body), devices)


def output_words(raw, vdd):
    """Bits of the 64 outputs at every CK312 rising edge after the settling time, and the change times."""
    t = raw.time
    ck = raw.vector("v(ck312)")
    rising = timing.crossings(t, ck, vdd / 2, +1)
    falling = timing.crossings(t, ck, vdd / 2, -1)
    rising = rising[rising > SETTLE]
    if rising.size < 9:
        raise MeasureError(f"only {rising.size} CK312 rising edges after {SETTLE:g} s")
    words = np.zeros((rising.size, 64), dtype=np.int8)
    changes = []
    for q in range(64):
        v = raw.vector(f"v(q{q})")
        words[:, q] = timing.sample(t, v, rising) > vdd / 2
        changes.append(timing.crossings(t, v, vdd / 2, 0))
    return rising, falling, words, changes


def output_timing(rising, falling, changes):
    """Output changes against CK312: after its falling edge, and setup and hold at its rising edge."""
    all_changes = np.sort(np.concatenate([c[c > rising[0]] for c in changes]))
    all_changes = all_changes[all_changes < rising[-1]]
    if not all_changes.size:
        raise MeasureError("no output changes between CK312 edges")
    previous_fall = falling[np.searchsorted(falling, all_changes, side="right") - 1]
    after_fall = all_changes - previous_fall
    setup, hold = margins.capture_margins(all_changes, rising[1:-1])
    return float(after_fall.min()), float(after_fall.max()), setup, hold


def data_orders():
    """Candidate serial positions of the 32 data columns (Q0 to Q31) within a 32-bit word."""
    orders = []
    for stream_order in demux_map.stream_orders():
        for odd_first in (False, True):
            order = [0] * 32
            for column in range(16):
                position = stream_order[column]
                order[column] = 2 * position + (1 if odd_first else 0)
                order[16 + column] = 2 * position + (0 if odd_first else 1)
            orders.append(order)
    unique = []
    for order in orders:
        if order not in unique:
            unique.append(order)
    return unique


def measure_lane(raw, corner, codes, bits, pulse, devices):
    figures = {}
    t = raw.time
    rising, falling, words, changes = output_words(raw, corner.vdd)

    # bits against those sent
    orders = data_orders()
    errors, compared, order_index, offset = compare.align(words[:, :32], bits, orders, MAX_LATENCY)
    figures["errors"] = errors
    figures["bits"] = compared

    # serial data as received, and the edge samples between them
    order = np.array(orders[order_index])
    serial = {}
    for c in range(words.shape[0]):
        for column in range(32):
            serial[c * 32 + int(order[column]) - offset] = int(words[c, column])
    edge_violations, edge_checked = edge_check(words, order, offset, serial)
    figures["edge_errors"] = edge_violations
    figures["edge_bits_checked"] = edge_checked

    # eye at the latch D inputs at the sampling instants
    ckd = raw.vector("v(xlane.ckdp)") - raw.vector("v(xlane.ckdn)")
    first = rising[0] - 1e-9
    last = rising[-1]
    eyes = {}
    for parity, direction, nets in (("even", +1, ("sep", "sen")), ("odd", -1, ("sop", "son"))):
        instants = timing.crossings(t, ckd, 0.0, direction)
        instants = instants[(instants > SETTLE) & (instants < last)]
        index = np.rint((instants - TX_DELAY - pulse["peak_delay"]) / UI).astype(int)
        inside = (index >= 0) & (index < len(bits))
        values = timing.sample(t, raw.vector(f"v(xlane.{nets[0]})") - raw.vector(f"v(xlane.{nets[1]})"),
                               instants[inside])
        eyes[parity] = 1e3 * eye.eye_height(values, np.asarray(bits)[index[inside]])
    figures["eye_height_mv"], worst_parity = eye.worst(eyes)
    figures["eye_height_even_mv"] = eyes["even"]
    figures["eye_height_odd_mv"] = eyes["odd"]

    # energy over the compared words
    supplies_list = [("vcc", corner.vcc, -raw.vector("i(vvcc)")), ("vdd", corner.vdd, -raw.vector("i(vvdd)")),
                     ("iref", raw.vector("v(iref)"), np.full(t.shape, IREF))]
    figures["energy_pj_per_bit"] = energy.energy_pj_per_bit(t, supplies_list, first, last, BIT_RATE)
    window = (t > first) & (t < last)
    figures["icc_ma"] = 1e3 * float(-raw.vector("i(vvcc)")[window].mean())
    figures["idd_ma"] = 1e3 * float(-raw.vector("i(vvdd)")[window].mean())

    # first demultiplexer stage: captures on both CK2 edges
    ck2 = raw.vector("v(xlane.ck2p)") - raw.vector("v(xlane.ck2n)")
    captures = timing.crossings(t, ck2, 0.0, 0)
    captures = captures[(captures > SETTLE) & (captures < last)]
    for name, (p, n) in zip(STREAM_NAMES, STREAMS):
        stream = raw.vector(f"v(xlane.{p})") - raw.vector(f"v(xlane.{n})")
        setup, hold = stream_margins(name, timing.crossings(t, stream, 0.0, 0), captures)
        figures[f"capture_setup_{name}_ps"] = 1e12 * setup
        figures[f"capture_hold_{name}_ps"] = 1e12 * hold

    # latch clock edges
    cke = raw.vector("v(xlane.ckep)") - raw.vector("v(xlane.cken)")
    for name, clock in (("ckd", ckd), ("cke", cke)):
        steady = clock[t > SETTLE]
        low, high = np.percentile(steady, 1), np.percentile(steady, 99)
        edges = timing.edge_times_20_80(t[t > SETTLE], steady, low, high, 0)
        if not edges.size:
            raise MeasureError(f"{name}: no full clock edge")
        figures[f"{name}_edge_max_ps"] = 1e12 * float(edges.max())
        figures[f"{name}_swing_mvppd"] = 1e3 * float(high - low)

    # output timing against CK312
    after_min, after_max, setup, hold = output_timing(rising, falling, changes)
    figures["out_change_after_ck312_fall_min_ps"] = 1e12 * after_min
    figures["out_change_after_ck312_fall_max_ps"] = 1e12 * after_max
    figures["out_setup_to_ck312_rise_ps"] = 1e12 * setup
    figures["out_hold_after_ck312_rise_ps"] = 1e12 * hold

    volts, device, pair = max_device_voltage(raw, devices)
    figures["lv_max_v"] = volts
    notes = [f"eye worst on the {worst_parity} summer", f"lv device with the highest voltage: {device} ({pair})",
             f"alignment: data order {order_index}, offset {offset} bits"]
    return figures, notes


def stream_margins(name, changes, captures):
    """Setup and hold of a stream's captures, counting only captures between two of its changes.

    A run of equal bits may outlast the simulation or start before the first capture.
    """
    changes = np.asarray(changes, dtype=float)
    captures = np.asarray(captures, dtype=float)
    inside = captures[(captures > changes[0]) & (captures < changes[-1])] if changes.size else captures[:0]
    if inside.size < MIN_CAPTURES:
        raise MeasureError(f"{name}: only {inside.size} first-stage captures lie between changes of the stream")
    return margins.capture_margins(changes, inside)


def edge_check(words, order, offset, serial):
    """Edge samples between two equal data bits must equal them: (violations, checked).

    The even edge columns follow the even data columns' map and the odd ones the odd
    columns', each with its own shift of a few bits, which the retiming sets.
    """
    violations = checked = 0
    for first in (0, 16):
        best = None
        for shift in range(-3, 4):
            edges = {}
            for c in range(words.shape[0]):
                for column in range(first, first + 16):
                    edges[c * 32 + int(order[column]) - offset + shift] = int(words[c, 32 + column])
            positions = sorted(p for p in edges if p in serial and p + 1 in serial)
            data = np.array([serial[p] for p in positions], dtype=int)
            after = np.array([serial[p + 1] for p in positions], dtype=int)
            steady = data == after
            if not steady.any():
                continue
            edge = np.array([edges[p] for p in positions], dtype=int)
            found = int((edge[steady] != data[steady]).sum())
            if best is None or found < best[0]:
                best = (found, int(steady.sum()))
        if best is None:
            raise MeasureError("no edge sample could be checked")
        violations += best[0]
        checked += best[1]
    return violations, checked


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner = corner_from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        pulse = pulse_response(corner)
        instants = clock_instants(corner)
        pi_code = pick_pi_code(instants, (TX_DELAY + pulse["peak_delay"]) % PERIOD)
        dt, iir = tap_responses(corner, pulse)
        dt_code, iir_code, tau_code = pick_tap_codes(pulse, dt, iir)
        codes = {"term": 16, "dt": dt_code, "iir": iir_code, "tau": tau_code,
                 "pi_data": pi_code, "pi_edge": (pi_code + 16) % 64}

        bits = transmitter.prbs7(LANE_BITS)
        devices = lv_devices(corner)
        iref_off = iref_off_voltage(corner, codes, bits, devices)
        raw = run_lane(corner, codes, bits, devices)
        figures, notes = measure_lane(raw, corner, codes, bits, pulse, devices)
        figures["lv_max_v_iref_off"] = iref_off[0]
        notes.append(f"lv device with the highest voltage with IREF absent: {iref_off[1]} ({iref_off[2]})")
    except MeasureError as error:
        print(f"lane: {error}".replace("=", " "), file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)
    print(f"lane: corner {corner.name}, {LANE_BITS} PRBS7 bits sent, {LANE_STOP * 1e9:g} ns simulated, schematic")
    print(f"lane: codes term {codes['term']} dt {codes['dt']} iir {codes['iir']} tau {codes['tau']} "
          f"pi data {codes['pi_data']} pi edge {codes['pi_edge']}")
    for note in notes:
        print(f"lane: {note}")
    print(f"main_cursor_mv = {1e3 * pulse['main']:.4g}")
    print(f"precursor_mv = {1e3 * pulse['precursor']:.4g}")
    for k, value in enumerate(pulse["post"][:4], 1):
        print(f"postcursor{k}_mv = {1e3 * value:.4g}")
    for code in CLOCK_CODES:
        print(f"ckd_rise_code{code}_ps = {1e12 * instants[code]:.4g}")
    for name in ("dt", "iir", "tau", "pi_data"):
        print(f"code_{name} = {codes[name]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
