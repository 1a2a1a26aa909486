"""Operating-point checks: the bias lines against a bias-block reference, HBT collectors within their rails."""

from . import MeasureError

LINES = ("vbn", "vbl", "vcas", "vterm")
REFERENCE_SUFFIX = "r"
LINE_TOLERANCE = 0.05       # of the reference line
OFF_LIMIT = 0.1             # V, VBN and VBL with IREF absent
RAIL_MARGIN = 0.05          # V beyond ground or vcc


def collectors(transistors):
    """(device path, collector node) of each HBT, as the checks take them."""
    return [(device.path, device.terminals["c"]) for device in transistors]


def held_lines(values, prefixes=("",)):
    """Bias lines present at the operating point: {node: line}, such as {'xlane.vbn': 'vbn'}."""
    held = {}
    for prefix in prefixes:
        for line in LINES:
            node = f"{prefix}{line}"
            if node in values:
                held[node] = line
    return held


def reference_lines(values):
    """The reference bias block's lines, {'vbn': 0.97, ...}; every line must be there."""
    missing = [line + REFERENCE_SUFFIX for line in LINES if line + REFERENCE_SUFFIX not in values]
    if missing:
        raise MeasureError(f"no bias reference at the operating point: {', '.join(missing)} missing")
    return {line: values[line + REFERENCE_SUFFIX] for line in LINES}


def collector_faults(values, collectors, vcc):
    """Collectors outside -RAIL_MARGIN .. vcc + RAIL_MARGIN, each as a text."""
    faults = []
    for device, node in collectors:
        if node == "0":
            continue
        if node not in values:
            raise MeasureError(f"operating point lacks the collector node '{node}' of {device}")
        volts = values[node]
        if not -RAIL_MARGIN <= volts <= vcc + RAIL_MARGIN:
            faults.append(f"collector of {device} at {volts:.3f} V, outside 0 to {vcc:g} V")
    return faults


def running_faults(values, held, reference):
    """Held lines further than LINE_TOLERANCE from the reference."""
    faults = []
    for node, line in sorted(held.items()):
        expected = reference[line]
        if expected <= 0:
            raise MeasureError(f"reference line {line} is {expected:.3f} V; the reference bias block is off")
        error = values[node] / expected - 1
        if abs(error) > LINE_TOLERANCE:
            faults.append(f"{node} at {values[node]:.3f} V, {100 * error:+.1f}% from the bias block's {expected:.3f} V")
    return faults


def off_faults(values, held):
    """VBN and VBL at or above OFF_LIMIT with IREF absent."""
    return [f"{node} at {values[node]:.3f} V with IREF absent, not under {OFF_LIMIT:g} V"
            for node, line in sorted(held.items()) if line in ("vbn", "vbl") and values[node] >= OFF_LIMIT]


def check(values, collectors, vcc, state="running", prefixes=("",)):
    """Every fault of one operating point, as texts; an empty list passes.

    values maps node names (as in a raw file, without v()) to volts. A running deck compares
    each bias line it holds with the reference bias block's (nodes vbnr, vblr, vcasr, vtermr);
    an off deck checks VBN and VBL under OFF_LIMIT. Both check every HBT collector.
    """
    if state not in ("running", "off"):
        raise MeasureError(f"unknown operating state '{state}'")
    if not collectors:
        raise MeasureError("no HBT collector to check")
    held = held_lines(values, prefixes)
    faults = collector_faults(values, collectors, vcc)
    if state == "running":
        if not held:
            raise MeasureError("the deck holds none of the bias lines " + ", ".join(LINES))
        faults += running_faults(values, held, reference_lines(values))
    else:
        if not any(line in ("vbn", "vbl") for line in held.values()):
            raise MeasureError("an off-state deck must hold VBN or VBL")
        faults += off_faults(values, held)
    return faults


def point(raw, index=0):
    """Node voltages of one point of a raw plot: {node: volts}."""
    if raw.complex:
        raise MeasureError(f"{raw.path}: plot '{raw.plotname}' is not an operating point or a transient")
    values = {name[2:-1]: float(value) for name, value in raw.row(index).items()
              if name.startswith("v(") and name.endswith(")")}
    if not values:
        raise MeasureError(f"{raw.path}: no node voltages")
    return values
