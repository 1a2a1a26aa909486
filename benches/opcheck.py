#!/usr/bin/env python3
"""Operating-point check of a bench deck, run by signoff after the deck (post).

The deck writes its first operating point as opcheck.raw (running) or opcheck_off.raw (IREF
absent or the supplies at the start of a ramp), or both, into its run folder; a file may hold
several plots, and each is checked. Every HBT collector of the deck must lie within its rails,
and each bias line the deck holds within 5% of the reference bias block that the deck places
(xbiasref, lines vbnr, vblr, vcasr, vtermr), or under 0.1 V in the off state.
"""

import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, netlist, opcheck  # noqa: E402
from measure.rawfile import read_plots  # noqa: E402

RAWS = (("opcheck.raw", "running"), ("opcheck_off.raw", "off"))


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def deck_netlist(deck, title=True, seen=None):
    """(subcircuit text, top-level instance lines) of a deck and the files it includes."""
    seen = set() if seen is None else seen
    if deck in seen:
        return "", []
    seen.add(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: missing")
    lines = deck.read_text(errors="replace").splitlines()
    subckts, top = [], []
    inside_subckt = inside_control = False
    for line in logical_lines("\n".join(lines[1:] if title else lines)):
        word = line.split()[0].lower()
        if word == ".control":
            inside_control = True
        elif word == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            path = Path(name) if Path(name).is_absolute() else deck.parent / name
            if not path.is_file():
                path = ROOT / name
            # the kit's model files hold no instance of ours
            if path.resolve().is_relative_to(ROOT) or path.resolve().is_relative_to(deck.parent.resolve()):
                text, lines = deck_netlist(path, False, seen)
                subckts.append(text)
                top += lines
        elif word == ".subckt":
            inside_subckt = True
            subckts.append(line)
        elif word == ".ends":
            inside_subckt = False
            subckts.append(line)
        elif inside_subckt:
            subckts.append(line)
        elif word.startswith("x"):
            top.append(line)
    return "\n".join(subckts), top


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    deck = folder / "run.sp"
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VCC"):
            raise MeasureError("SIGNOFF_DIR or SIGNOFF_VCC is not set; run through signoff")
        vcc = float(os.environ["SIGNOFF_VCC"])
        text, top = deck_netlist(deck)
        collectors = opcheck.collectors(netlist.devices(text, top, ["npn13g2"], str(deck)))
        found = [(folder / name, state) for name, state in RAWS if (folder / name).is_file()]
        if not found:
            raise MeasureError(f"{folder}: the deck wrote neither {' nor '.join(name for name, _ in RAWS)}")
        faults = []
        for path, state in found:
            plots = read_plots(path)
            for number, plot in enumerate(plots, 1):
                where = f"{path.name}, plot {number} of {len(plots)}"
                faults += [f"{where}: {fault}" for fault in opcheck.check(opcheck.point(plot), collectors, vcc, state)]
            print(f"op_check: {path.name}, {len(plots)} operating points, {len(collectors)} collectors, {state} state")
    except MeasureError as error:
        print(f"op_check: {error}".replace("=", " "), file=sys.stderr)
        return 1
    for fault in faults:
        print(f"op_check: {fault}".replace("=", " "), file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
