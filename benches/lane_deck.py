"""Lane decks of the command benches: netlist parts, bench sources, and the start that every deck runs."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Bytecode caches would land in the project, outside SIGNOFF_DIR
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))

import lane_codes  # noqa: E402
import spice  # noqa: E402
import transmitter  # noqa: E402
from measure import MeasureError, netlist, opcheck  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

LANE = ROOT / "circuits" / "lane.sp"
DFE = ROOT / "circuits" / "dfe.sp"
CHANNEL = ROOT / "channel" / "channel.sp"

UI = 100e-12
PERIOD = 2 * UI
BIT_RATE = 1 / UI
IREF = 100e-6

# Bench sources
CLOCK_SWING = 0.15          # V per side open circuit, about 300 mVppd at the pins
CLOCK_EDGE = 30e-12
CLOCK_COUPLING = 10e-12
CLOCK_START = 0.0
TX_DELAY = 0.3e-9          # the channel's own 3.5 ns lets the clocks settle first
CODE_EDGE = 50e-12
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


# Once the dfe is drawn, signoff's netlist holds it as extracted from the layout (flat, with the
# schematic's ports), and circuits/dfe.sp must not define it a second time.
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


def netlist_cells(path):
    """Names of the subcircuits that a netlist file defines, lower case."""
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text(errors="replace"))}


def dfe_files(corner):
    """circuits/dfe.sp, or nothing where signoff's netlist holds the dfe."""
    return [] if "dfe" in netlist_cells(corner.netlist) else [DFE]


def netlist_kind(corner):
    """What the run simulates, for its reports: the dfe as extracted (kit devices only) or the schematic."""
    if dfe_files(corner):
        return "schematic"
    _, statements = netlist.subcircuit(corner.netlist.read_text(errors="replace"), "dfe", str(corner.netlist))
    cells = {[token for token in statement.split() if "=" not in token][-1] for statement in statements.values()}
    return "schematic with the dfe extracted from its layout" if cells <= set(netlist.KIT_CELLS) else "schematic"


def deck(corner, title, body, netlist_path=None):
    includes = [corner.header, netlist_path or corner.netlist, CHANNEL] + dfe_files(corner) + [LANE]
    include_lines = "\n".join(f'.include "{path}"' for path in includes)
    return f"""* {title} at {corner.name}
{include_lines}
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


def run_deck(corner, name, title, body, top_lines, analysis, saves=(), prefixes=("",), hold_thermal=True):
    """Starts deck NAME from its own supply ramp, runs it, reads NAME.raw and checks its operating point.

    body(start) gives the deck's circuit and sources, in the start's form or the run's. top_lines
    are its instance lines of lane blocks, whose HBT collectors and bias lines the check reads at
    the first point of the run, which a transient takes from the start. Without hold_thermal the
    devices' thermal nodes take no initial state and the first solution heats them itself.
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
    if not hold_thermal:
        skip |= {node for node in settled if node.rsplit(".", 1)[-1] in ("t", "dt")}
    guesses = initial_state(settled, analysis, skip)
    path = write(corner, f"{name}.sp", deck(corner, title, f"{reference}\n{text}\n{guesses}\n{save_lines}\n{analysis}"))
    raw_path = corner.folder / f"{name}.raw"
    spice.run(path, raw_path)
    raw = read_raw(raw_path)
    check_operating_point(corner, path.name, opcheck.point(raw, 0), collectors, prefixes)
    return raw


def lane_devices(corner, top_lines, models):
    """Devices of the given models below the top-level lines, from the netlist, the dfe and the lane.

    With the dfe extracted, its devices are those of the flat netlist, named as Magic wrote them.
    """
    paths = [corner.netlist] + dfe_files(corner) + [LANE]
    text = "\n".join(path.read_text() for path in paths)
    return netlist.devices(text, top_lines, models, source=", ".join(str(path) for path in paths))



# Stepped and held bench levels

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
