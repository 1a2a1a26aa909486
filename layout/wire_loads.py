#!/usr/bin/env python3
"""Sets the dfe's estimated wire loads beside the wiring capacitance of its extraction.

    .venv/bin/python layout/wire_loads.py build/extracted/dfe.spice

Prints a Markdown table. The estimates are the cparasitic loads that circuits/dfe.sp carried
before the block was drawn (0.2 fF/um to VSS over the length guessed for each wire). The
extracted figure is every coupling capacitor that touches the net, to any other net, and so also
holds the wiring inside the blocks that the net reaches.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

# net: (estimated length um, estimated load fF, where the wire runs)
ESTIMATES = {
    "itape": (30, 6, "DT tap_dac to the even summer's tap pair"),
    "itapo": (30, 6, "DT tap_dac to the odd summer's tap pair"),
    "itaili": (30, 6, "IIR tap_dac to the driver's tail"),
    "fbp": (50, 10, "fbmux to iir_driver"),
    "fbn": (50, 10, "fbmux to iir_driver"),
    "drvp": (20, 4, "iir_driver to iir_filter"),
    "drvn": (20, 4, "iir_driver to iir_filter"),
    "iirp": (150, 30, "iir_filter to the IIR pairs of both summers"),
    "iirn": (150, 30, "iir_filter to the IIR pairs of both summers"),
}

CAPACITOR = re.compile(r"^Cw\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def wiring(path):
    total = defaultdict(float)
    to_ground = defaultdict(float)
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("Cw"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ValueError(f"{path}:{line_number}: unread capacitor line: {line}")
        a, b, value = match.group(1), match.group(2), number(match.group(3))
        for net, other in ((a, b), (b, a)):
            total[net] += value
            if other == "VSS":
                to_ground[net] += value
    return total, to_ground


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/wire_loads.py EXTRACTED.spice")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"layout/wire_loads.py: no extracted netlist at {path}; run signoff extract signoff/dfe.toml dfe")
    try:
        total, to_ground = wiring(path)
    except ValueError as error:
        sys.exit(f"layout/wire_loads.py: {error}")
    missing = [net for net in ESTIMATES if net not in total]
    if missing:
        sys.exit(f"layout/wire_loads.py: {path} names no capacitance on {', '.join(missing)}")

    print("| net | wire | estimate | extracted, all wiring | of which to VSS |")
    print("|---|---|---|---|---|")
    for net, (length, load, where) in ESTIMATES.items():
        print(f"| {net} | {where} | {load} fF ({length} um) | {total[net] * 1e15:.1f} fF | "
              f"{to_ground[net] * 1e15:.1f} fF |")


if __name__ == "__main__":
    main()
