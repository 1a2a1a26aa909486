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
from measure import MeasureError, compare, demux_map, energy, eye, margins, netlist, opcheck, timing  # noqa: E402
from measure.devices import max_device_voltage  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

LANE = ROOT / "circuits" / "lane.sp"
DFE = ROOT / "circuits" / "dfe.sp"
CHANNEL = ROOT / "channel" / "channel.sp"

UI = 100e-12
PERIOD = 2 * UI
BIT_RATE = 1 / UI
IREF = 100e-6
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Bench sources
CLOCK_SWING = 0.15          # V per side open circuit, about 300 mVppd at the pins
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
LANE_STEP = 5e-12           # also the largest step: above 5 ps the transient stops on a too small step
SETTLE = 6e-9               # words and eyes are read after this: bias, clock coupling, demultiplexer start-up
MAX_LATENCY = 126           # below the PRBS7 period, so one alignment fits
MIN_CAPTURES = 40           # captures of a stream that its margins need

# Characterisation runs
PULSE_BIT = 25
PULSE_TAIL_BITS = 60
PULSE_STOP = 7.537e-9
MIN_PULSE = 5e-3
CLOCK_CODES = (0, 16, 32, 48)
CLOCK_SETTLE = 1.2e-9       # the clock coupling settles to a few ps
CLOCK_HOLD = 0.8e-9         # each code; the interpolator and clock driver settle within it
CODE_EDGE = 50e-12
TAP_START = 1.5e-9          # clock coupling settled to a few ps
TAP_BIT = 12
TAP_POSTCURSORS = 8
TAU_CODES = 8
FULL_CODE = 31
L1_SWING = 0.12             # V per side about the L1 common mode
LATCH_CLOCK_SWING = 0.15    # V per side at the latch-clock level
CTLE_DROP = 0.55            # the CTLE output's common mode below vcc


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
    return "\n".join(chosen + wire_loads(chosen, instances, copy, keep))


def wire_loads(chosen, instances, copy, keep):
    """The lane's own wire loads (cparasitic instances) on nets that the chosen blocks hold."""
    nets = {token for line in chosen for token in line.split()[1:] if "=" not in token}
    loads = []
    for name, statement in instances.items():
        tokens = statement.split()
        last = max(i for i, token in enumerate(tokens) if "=" not in token)
        if tokens[last] != "cparasitic":
            continue
        nodes = [LANE_SUPPLIES.get(token, token) for token in tokens[1:last]]
        renamed = [node if node in keep else node + copy for node in nodes]
        if all(node in nets or node in keep for node in renamed):
            loads.append(" ".join([tokens[0] + copy] + renamed + tokens[last:]))
    return loads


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


def clock_wave(swing, delay):
    """B-source expression of a 5 GHz square wave of +-swing with 30 ps edges, first rising at delay.

    Before delay it sits at its mean, 0 V, as the start does, so the coupling capacitors keep
    their charge when it begins. A B-source sets no breakpoints, so the step follows the circuit
    and not every clock corner.
    """
    high = PERIOD / 2 - CLOCK_EDGE
    knots = f"0,0, {CLOCK_EDGE / 2:g},1, {CLOCK_EDGE / 2 + high:g},1, {1.5 * CLOCK_EDGE + high:g},-1, " \
            f"{PERIOD - CLOCK_EDGE / 2:g},-1, {PERIOD:g},0"
    phase = f"(time - {delay:g})"
    return f"time < {delay:g} ? 0 : {swing:g}*pwl({phase} - {PERIOD:g}*floor({phase}/{PERIOD:g}), {knots})"


def clock_sources(quiet=False):
    """5 GHz I and Q from 50 ohm per side, 30 ps edges, AC coupled; Q lags I by 50 ps.

    Quiet sources sit at 0 V, as the start does.
    """
    lines = []
    for name, delay in (("ckip", CLOCK_START), ("ckqp", CLOCK_START + UI / 2)):
        negative = name[:-1] + "n"
        for pin, sign in ((name, 1), (negative, -1)):
            source = f"v{pin} {pin}s 0 0" if quiet else \
                f"b{pin} {pin}s 0 v = {clock_wave(sign * CLOCK_SWING, delay)}"
            lines += [source,
                      f"r{pin} {pin}s {pin}c 50",
                      f"c{pin} {pin}c {pin.upper()} {CLOCK_COUPLING:g}"]
    return "\n".join(lines)


# A current across each interpolator's outputs holds the latch clocks decided in the start and at
# the run's first point, and is gone 10 ps into the run. Under balanced clocks each CML divider is
# a two-latch ring, and once VBN is nearly up it oscillates near 9 GHz (CK2 toggled every 108 ps
# at typical), which no start step follows: the start failed there whatever the solver, the step
# limit or the integration order. 0.5 mA into the 200 ohm loads is 200 mV differential, which
# decides the clock driver; with 1 mA an interpolator's load rose 51 mV above vcc at slow_cold,
# which the operating-point check takes for a fault.
START_CLOCK_HOLD = 0.5e-3
START_RELEASE = 10e-12


def start_current(amps, start):
    """A start's deciding current: steady in the start, gone START_RELEASE into the run."""
    return f"{amps:g}" if start else f"pwl(0 {amps:g} {START_RELEASE:g} 0)"


def clock_holds(start, nets=(("xlane.pdn", "xlane.pdp"), ("xlane.pen", "xlane.pep"))):
    level = start_current(START_CLOCK_HOLD, start)
    return "\n".join(f"istartclock{k} {low} {high} {level}" for k, (low, high) in enumerate(nets))


def supplies(corner, iref=IREF):
    return f"""\
vvcc {VCC} 0 {corner.vcc}
vvdd {VDD} 0 {corner.vdd}
vvss VSS 0 0
iiref 0 IREF {iref:g}
riref IREF 0 10meg"""


# The operating-point check compares the bias lines with this block, which carries the same
# 100 uA and drives nothing. Supplies of its own keep it out of the energy figure.
def reference_bias(corner):
    return f"""\
vvccr vccr 0 {corner.vcc}
vvddr vddr 0 {corner.vdd}
iirefr 0 irefr {IREF:g}
xbiasref irefr vbnr vblr vcasr vtermr vccr vddr 0 bias"""


# Gear integration: with the trapezoidal rule the lane's transient rang and took about three
# times the Newton iterations a time point. KLU solves the lane 1.5 times faster than the default
# solver; it takes a .nodeset on a node that only OSDI devices touch only with rshunt, which at
# 1 Gohm (2 us on a few fF) holds the dynamic CMOS nodes without moving any bias line.
OPTIONS = ".options method=gear rshunt=1e9 klu"


def deck(corner, title, body, netlist_path=None):
    return f"""* {title} at {corner.name}
.include "{corner.header}"
.include "{netlist_path or corner.netlist}"
.include "{CHANNEL}"
.include "{DFE}"
.include "{LANE}"
{OPTIONS}
{body}
.end
"""


def write(corner, name, text):
    path = corner.folder / name
    path.write_text(text)
    return path


# Start. From 0 V the lane's operating point is ill-posed at the slow corners: Newton's first
# steps put HBT bases far above their collectors and the self-heating model gets NaN, gmin and
# source stepping fail, and bistable latches under balanced clocks give it more than one answer.
# So every deck first runs as its own start: every DC source (supplies, IREF, codes and held
# bench levels) ramped up from 0 V in START_RAMP with `uic`, clocks and pattern sources held at
# their first value, no transmitter, until the slowest line (VBN, 10 kohm into 22 pF) has
# settled. Its last point is the deck's initial state, from which Newton converges directly.
#
# The latch clocks are held decided through the start (clock_holds), so that no divider rings.
# With 5 ns steps some starts still ended on "Timestep too small" at one corner or another, at a
# moment that moved with any change to the deck; with 1 ns steps every start of the runs of
# 2026-12-20 completed. A start that fails all the same is run once more with self-heating off in
# every HBT; its thermal nodes then take no initial state, and the deck's own first solution heats
# every device at the start's voltages.
START_RAMP = 5e-9
START_STOP = 1.5e-6
START_STEP = 1e-9


def without_self_heating(text):
    """The netlist with self-heating off (selft=0) in every npn13G2 that has it on."""
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if (len(tokens) > 5 and tokens[0][0] in "xX" and tokens[5].lower() == "npn13g2"
                and not any(token.lower().startswith("selft=") for token in tokens)):
            line += " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def start_netlist(corner):
    path = corner.folder / "start_cells.spice"
    if not path.is_file():
        path.write_text(without_self_heating(corner.netlist.read_text()))
    return path


def thermal_nodes(transistors):
    """The thermal node of every HBT, which a start without self-heating leaves cold."""
    return {f"{device.path}.t" for device in transistors}


def start_analysis():
    return f".tran {START_STEP:g} {START_STOP:g} {START_STOP - 2 * START_STEP:g} {START_STEP:g} uic"


DC_SOURCE = re.compile(r"^([vi]\S*\s+\S+\s+\S+\s+)(?:dc\s+)?([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


def ramped(text):
    """Every DC source of a start deck ramped up from 0 with the supplies, so that no bench level
    stands on a lane node before its supply does."""
    lines = []
    for line in text.splitlines():
        match = DC_SOURCE.match(line)
        if match and float(match.group(2)) != 0:
            line = f"{match.group(1)}pwl(0 0 {START_RAMP:g} {match.group(2)})"
        lines.append(line)
    return "\n".join(lines)


def driven_nets(body):
    """Nets that a voltage source of the deck holds, which take no nodeset."""
    nets = set()
    for line in body.splitlines():
        tokens = line.lower().split()
        if len(tokens) >= 3 and tokens[0][0] in "vbe":
            nets.update(tokens[1:3])
    return nets


def initial_state(state, analysis, skip=()):
    """The start's last point as .ic lines of a transient, or as .nodeset lines of an operating point.

    A transient's first point then holds every such node at its start value, and only the
    devices' internal nodes and the nets that a source drives or the start lacks are solved.
    ngspice's own internal nodes cannot be named.
    """
    keyword = ".ic" if analysis.startswith(".tran") else ".nodeset"
    return "\n".join(f"{keyword} v({node})={volts:.6g}" for node, volts in sorted(state.items())
                     if "#" not in node and node not in skip and node not in SUPPLY_NETS)


def run_start(corner, name, title, text):
    """Runs the start of deck NAME from the start form of its text.

    Returns its raw plot and whether it ran with self-heating off, after a failure with it on.
    """
    start_text = ramped(f"{reference_bias(corner)}\n{text}\n{start_analysis()}")
    failures = []
    for cold in (False, True):
        suffix = "start_cold" if cold else "start"
        netlist_path = start_netlist(corner) if cold else corner.netlist
        path = write(corner, f"{name}_{suffix}.sp", deck(corner, f"{title}, {suffix.replace('_', ' ')}",
                                                         start_text, netlist_path))
        raw_path = corner.folder / f"{name}_{suffix}.raw"
        try:
            spice.run(path, raw_path)
        except MeasureError as error:
            failures.append(str(error))
            continue
        return read_raw(raw_path), cold
    raise MeasureError(f"{name}: the start failed with self-heating on and off: {'; '.join(failures)}")


def check_operating_point(corner, path, values, collectors, prefixes=("",)):
    """The operating-point check of a running deck; raises on the first faults."""
    faults = opcheck.check(values, collectors, corner.vcc, "running", prefixes)
    if faults:
        raise MeasureError(f"{path}: operating point fails its check: {'; '.join(faults[:4])}")


def check_saves(collectors, prefixes=("",)):
    """What the operating-point check reads: HBT collectors, the bias lines and their reference."""
    lines = [f"{prefix}{line}" for prefix in prefixes for line in opcheck.LINES]
    lines += [line + opcheck.REFERENCE_SUFFIX for line in opcheck.LINES]
    nodes = sorted({node for _, node in collectors} - {"0"})
    return [f"v({node})" for node in nodes + lines]


def run_deck(corner, name, title, body, top_lines, analysis, saves=(), prefixes=("",)):
    """Starts deck NAME from its own supply ramp, runs it, reads NAME.raw and checks its operating point.

    body(start) gives the deck's circuit and sources, in the start's form or the run's. top_lines
    are its instance lines of lane blocks, whose HBT collectors and bias lines the check reads at
    the first point of the run, which a transient takes from the start.
    """
    start, cold = run_start(corner, name, title, body(True))
    settled = opcheck.point(start, -1)
    reference = reference_bias(corner)
    text = body(False)
    transistors = lane_devices(corner, top_lines, ["npn13g2"])
    collectors = opcheck.collectors(transistors)
    saved = list(saves) + check_saves(collectors, prefixes)
    save_lines = "\n".join(".save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8))
    skip = driven_nets(reference + "\n" + text) | (thermal_nodes(transistors) if cold else set())
    guesses = initial_state(settled, analysis, skip)
    path = write(corner, f"{name}.sp", deck(corner, title, f"{reference}\n{text}\n{guesses}\n{save_lines}\n{analysis}"))
    raw_path = corner.folder / f"{name}.raw"
    spice.run(path, raw_path)
    raw = read_raw(raw_path)
    check_operating_point(corner, path.name, opcheck.point(raw, 0), collectors, prefixes)
    return raw


def lane_devices(corner, top_lines, models):
    """Devices of the given models below the top-level lines, from the netlist, the dfe and the lane."""
    text = corner.netlist.read_text() + "\n" + DFE.read_text() + "\n" + LANE.read_text()
    return netlist.devices(text, top_lines, models, source=f"{corner.netlist}, {DFE} and {LANE}")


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
    front = ['xpadp', 'xpadn', 'xterm', 'xbias', 'xctle', 'xdfe', 'xlde', 'xldo', 'xlee', 'xleo']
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
    def body(start):
        transmitters = "" if start else f"""{transmitter.transmitter_lines('txone', ones, UI, transmitter.EDGE, TX_DELAY)}
{transmitter.transmitter_lines('txzero', zeros, UI, transmitter.EDGE, TX_DELAY)}
xtx txp txn txone
xch txp txn RXP RXN channel
xtx_b txp_b txn_b txzero
xch_b txp_b txn_b rxp_b rxn_b channel"""
        return f"""{transmitters}
{supplies(corner)}
iiref_b 0 iref_b {IREF:g}
riref_b iref_b 0 10meg
{front_lines}
{codes}
* latch clocks held, DT inputs held: the taps are at code 0
{held}"""

    raw = run_deck(corner, "pulse", "pulse response", body, front_lines.splitlines(), f".tran 2p {PULSE_STOP:g}",
                   ["v(sep)", "v(sen)", "v(sep_b)", "v(sen_b)", "v(ctp)", "v(ctn)"])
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
              'xlee1', 'xlee2', 'xleo1', 'xleo2', 'xdfe', 'xdiv1']


def stepped_code_lines(prefix, codes, changes, vdd, start):
    """B-sources of the interpolator lines that take each code in turn, the next at each of `changes`."""
    lines = [lane_codes.pi_lines(code) for code in codes]
    signals = [(f"{prefix}I", [line[0] for line in lines]), (f"{prefix}Q", [line[1] for line in lines])]
    signals += [(f"{prefix}{j}", [line[2][j] for line in lines]) for j in range(lane_codes.PI_CELLS)]
    sources = []
    for net, levels in signals:
        if start:
            wave = f"{vdd * levels[0]:g}"
        else:
            knots = [(0.0, levels[0])]
            for k, change in enumerate(changes, 1):
                knots += [(change - CODE_EDGE / 2, levels[k - 1]), (change + CODE_EDGE / 2, levels[k])]
            wave = transmitter.behavioural_pwl([(time, vdd * level) for time, level in knots])
        sources.append(f"b{net.lower()} {net} 0 v = {wave}")
    return "\n".join(sources)


def clock_instants(corner):
    """Rising CKD instants (mod 200 ps) at the data latches for CLOCK_CODES.

    One transient steps the data interpolator through the codes, the first held CLOCK_SETTLE
    longer while the clock coupling settles, with the edge interpolator 16 codes ahead. The last
    rising edge before each change gives that code's instant.
    """
    clock_lines = part(CLOCK_PART)
    edge_codes = [(code + 16) % 64 for code in CLOCK_CODES]
    ends = [CLOCK_SETTLE + (k + 1) * CLOCK_HOLD for k in range(len(CLOCK_CODES))]

    def body(start):
        return f"""{supplies(corner)}
{clock_sources(quiet=start)}
{clock_holds(start, (("pdn", "pdp"), ("pen", "pep")))}
{clock_lines}
{stepped_code_lines('PD', CLOCK_CODES, ends[:-1], corner.vdd, start)}
{stepped_code_lines('PE', edge_codes, ends[:-1], corner.vdd, start)}
{code_sources('DTC', 0, 5, corner.vdd)}
{code_sources('IIRC', 0, 5, corner.vdd)}
{code_sources('TAUC', 0, 3, corner.vdd)}
* summer inputs held at the CTLE's level, edge latch outputs at L1
vctp ctp 0 {corner.vcc - CTLE_DROP:.4f}
vctn ctn 0 {corner.vcc - CTLE_DROP - 0.1:.4f}
veep eep 0 {corner.vcc:.4f}
veen een 0 {corner.vcc - 2 * L1_SWING:.4f}
veop eop 0 {corner.vcc:.4f}
veon eon 0 {corner.vcc - 2 * L1_SWING:.4f}"""

    raw = run_deck(corner, "clock", "clock path, stepped codes", body, clock_lines.splitlines(),
                   f".tran 2p {ends[-1]:g}", ["v(ckdp)", "v(ckdn)"])
    t = raw.time
    ckd = raw.vector("v(ckdp)") - raw.vector("v(ckdn)")
    rising = timing.crossings(t, ckd, 0.0, +1)
    instants = {}
    for code, end in zip(CLOCK_CODES, ends):
        inside = rising[(rising > end - 2.5 * PERIOD) & (rising < end - CODE_EDGE)]
        if inside.size < 2:
            raise MeasureError(f"clock path at code {code}: CKD does not toggle")
        instants[code] = float(inside[-1] % PERIOD)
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

TAP_PART = ['xdfe']


def bench_clock(start, stop, common, swing):
    """Knots of a differential bench clock with 30 ps edges, rising at start + k * 200 ps."""
    points = [(0.0, -1.0)]
    rise = start
    while rise - PERIOD / 2 < stop:
        for centre, level in ((rise, 1.0), (rise + PERIOD / 2, -1.0)):
            if centre - CLOCK_EDGE / 2 > 0:
                points += [(centre - CLOCK_EDGE / 2, -level), (centre + CLOCK_EDGE / 2, level)]
        rise += PERIOD
    positive = [(time, common + swing * level) for time, level in points]
    negative = [(time, common - swing * level) for time, level in points]
    return positive, negative


def held_pulse(on, off, high, low):
    """Knots of a level that is high from on to off, with 20 ps edges."""
    return [(0.0, low), (on - 10e-12, low), (on + 10e-12, high), (off - 10e-12, high), (off + 10e-12, low)]


def pwl_source(name, net, points, start):
    """A PWL bench source, or in the start its first level."""
    wave = f"{points[0][1]:g}" if start else transmitter.pwl_text(points)
    return f"{name} {net} 0 {wave}"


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
    ck_positive, ck_negative = bench_clock(first_rise, stop, corner.vcc - 1.0, LATCH_CLOCK_SWING)
    cases = [("dt", FULL_CODE, 0, 0)] + [(f"iir{tau}", 0, FULL_CODE, tau) for tau in range(TAU_CODES)]
    top_lines = part(["xbias"]).splitlines()
    for name, *_ in cases:
        top_lines += part(TAP_PART, "_" + name, BIAS_NETS).splitlines()

    def step_pair(net, copy, on, off, start):
        return (pwl_source(f"v{net}p{copy}", f"{net}p{copy}", held_pulse(on, off, high, low), start) + "\n"
                + pwl_source(f"v{net}n{copy}", f"{net}n{copy}", held_pulse(on, off, low, high), start))

    def body(start):
        lines = [supplies(corner)] + top_lines
        for name, dt_code, iir_code, tau in cases:
            copy = "_" + name
            for prefix, value, width in (("DTC", dt_code, 5), ("IIRC", iir_code, 5), ("TAUC", tau, 3)):
                lines.append(code_sources(prefix, value, width, corner.vdd, copy))
            lines.append(pwl_source(f"vckdp{copy}", f"ckdp{copy}", ck_positive, start))
            lines.append(pwl_source(f"vckdn{copy}", f"ckdn{copy}", ck_negative, start))
            lines.append(f"vctp{copy} ctp{copy} 0 {pulse['ctle_cm']:.4f}\nvctn{copy} ctn{copy} 0 {pulse['ctle_cm']:.4f}")
            # latch D even decides 1 at the decision instant and tracks the next 0 a UI later
            lines.append(step_pair("de", copy, decision + 20e-12, decision + UI + 20e-12, start))
            lines.append(f"vdop{copy} dop{copy} 0 {low}\nvdon{copy} don{copy} 0 {high}")
            # latch R even holds it for two UI and feeds the odd summer's DT pair
            lines.append(step_pair("re", copy, decision + 35e-12, decision + PERIOD + 35e-12, start))
            lines.append(f"vrop{copy} rop{copy} 0 {low}\nvron{copy} ron{copy} 0 {high}")
        return "\n".join(lines)

    saves = [f"v(s{parity}{p}_{name})" for name, *_ in cases for parity in "eo" for p in "pn"]
    raw = run_deck(corner, "taps", "tap responses", body, top_lines, f".tran 2p {stop:g}", saves)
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
# inputs of the second demultiplexer stage, two a stream
SECOND_STAGE = tuple((f"s{stream}a{half}p", f"s{stream}a{half}n") for stream in range(4) for half in range(2))


def lane_line():
    ports, _ = lane_subcircuit()
    return "xlane " + " ".join(LANE_SUPPLIES.get(port, port) for port in ports) + " lane"


def lv_devices(corner):
    return lane_devices(corner, [lane_line()], LV_MODELS)


# A current across the CTLE's outputs decides every latch in the start and at the run's first
# point, and is gone 10 ps into the run. Without it the summers sit balanced while the bias rises,
# the latches stay metastable until it tips them at random, and at typical and slow_cold one such
# start ended on a NaN temperature in an HBT's self-heating. At the CTLE's outputs no coupling
# capacitor keeps the offset, as the transmitter's would at the pads.
START_OFFSET = 0.2e-3
# The lane's start holds both interpolators at codes with no sign set. With a sign set, the sign
# pairs of an interpolator stopped several starts on a NaN temperature while VBL rose (the sign
# pair of the edge interpolator at typical and slow_cold). The run begins from that state and its
# interpolators reach their own codes within a nanosecond, long before the first data bits arrive.
START_PI_CODES = {"pi_data": 0, "pi_edge": 16}


def lane_body(corner, codes, bits, start, iref=IREF):
    """The whole lane with its bench; the start has no transmitter and quiet clocks."""
    loads = "\n".join(f"cq{i} Q{i} 0 {OUTPUT_LOAD:g}" for i in range(64)) + f"\nccq CK312 0 {OUTPUT_LOAD:g}"
    offset = start_current(START_OFFSET, start)
    transmitter_lines = "" if start else f"""\
{transmitter.transmitter_lines('tx', bits, UI, transmitter.EDGE, TX_DELAY)}
xtx txp txn tx
xch txp txn RXP RXN channel"""
    return f"""{transmitter_lines}
istart xlane.ctn xlane.ctp {offset}
{supplies(corner, iref)}
{clock_sources(quiet=start)}
{clock_holds(start)}
{code_sources('TC', codes['term'], 5, corner.vdd)}
{code_sources('DTC', codes['dt'], 5, corner.vdd)}
{code_sources('IIRC', codes['iir'], 5, corner.vdd)}
{code_sources('TAUC', codes['tau'], 3, corner.vdd)}
{pi_sources('PD', START_PI_CODES['pi_data'] if start else codes['pi_data'], corner.vdd)}
{pi_sources('PE', START_PI_CODES['pi_edge'] if start else codes['pi_edge'], corner.vdd)}
{lane_line()}
{loads}"""


def lane_saves(devices):
    nodes = sorted({node for device in devices for node in device.terminals.values()} - {"0"})
    saves = ["v(xlane.sep)", "v(xlane.sen)", "v(xlane.sop)", "v(xlane.son)", "v(xlane.ckdp)", "v(xlane.ckdn)",
             "v(xlane.ckep)", "v(xlane.cken)", "v(xlane.ck2p)", "v(xlane.ck2n)", "v(xlane.ck4p)", "v(xlane.ck4n)",
             "v(ck312)", "i(vvcc)", "i(vvdd)", "v(iref)"]
    saves += [f"v(xlane.{p})" for pair in STREAMS + SECOND_STAGE for p in pair]
    saves += [f"v(q{i})" for i in range(64)]
    return saves + [f"v({node})" for node in nodes if f"v({node})" not in saves]


def run_lane(corner, codes, bits, devices):
    return run_deck(corner, "lane", "lane", lambda start: lane_body(corner, codes, bits, start), [lane_line()],
                    f".tran {LANE_STEP:g} {LANE_STOP:g}", lane_saves(devices), prefixes=("xlane.",))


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

    # demultiplexer stages: each captures on both edges of its clock
    ck2 = raw.vector("v(xlane.ck2p)") - raw.vector("v(xlane.ck2n)")
    ck4 = raw.vector("v(xlane.ck4p)") - raw.vector("v(xlane.ck4n)")
    stages = [(name, pair, ck2, "") for name, pair in zip(STREAM_NAMES, STREAMS)]
    stages += [(f"{STREAM_NAMES[k // 2]}_{k % 2}", pair, ck4, "2") for k, pair in enumerate(SECOND_STAGE)]
    for name, (p, n), clock, stage in stages:
        captures = timing.crossings(t, clock, 0.0, 0)
        captures = captures[(captures > SETTLE) & (captures < last)]
        stream = raw.vector(f"v(xlane.{p})") - raw.vector(f"v(xlane.{n})")
        setup, hold = stream_margins(name, timing.crossings(t, stream, 0.0, 0), captures)
        figures[f"capture{stage}_setup_{name}_ps"] = 1e12 * setup
        figures[f"capture{stage}_hold_{name}_ps"] = 1e12 * hold
    for stage in ("", "2"):
        for side in ("setup", "hold"):
            figures[f"capture{stage}_{side}_min_ps"] = min(
                value for key, value in figures.items() if key.startswith(f"capture{stage}_{side}_"))

    # latch clock edges
    cke = raw.vector("v(xlane.ckep)") - raw.vector("v(xlane.cken)")
    for name, clock in (("ckd", ckd), ("cke", cke), ("ck2", ck2), ("ck4", ck4)):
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
        raise MeasureError(f"{name}: only {inside.size} captures lie between changes of the stream")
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
        devices = lv_devices(corner)
        pulse = pulse_response(corner)
        instants = clock_instants(corner)
        pi_code = pick_pi_code(instants, (TX_DELAY + pulse["peak_delay"]) % PERIOD)
        dt, iir = tap_responses(corner, pulse)
        dt_code, iir_code, tau_code = pick_tap_codes(pulse, dt, iir)
        codes = {"term": 16, "dt": dt_code, "iir": iir_code, "tau": tau_code,
                 "pi_data": pi_code, "pi_edge": (pi_code + 16) % 64}

        bits = transmitter.prbs7(LANE_BITS)
        raw = run_lane(corner, codes, bits, devices)
        figures, notes = measure_lane(raw, corner, codes, bits, pulse, devices)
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
    print(f"cpu_minutes = {cpu / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
