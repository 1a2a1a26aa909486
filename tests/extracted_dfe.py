"""The dfe as signoff would extract it from a layout, made from the schematic for tests.

    python3 tests/extracted_dfe.py [--label fbp --label fbn ...] > dfe.spice
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import netlist  # noqa: E402
from opcheck import logical_lines  # noqa: E402

CELLS = ("dfe", "summer", "tap_dac", "fbmux", "iir_driver", "iir_filter")
WIRE_LOAD = "cparasitic"


def subcircuits(cells=CELLS):
    """{name: (ports as written, [(instance, nodes, cell, parameters)])} of the schematic files."""
    found = {}
    for cell in cells:
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
        ports = None
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                name, ports, body = tokens[1].lower(), tokens[2:], []
            elif keyword == ".ends":
                found[name] = (ports, body)
            elif keyword.startswith("x") and ports is not None:
                last = max(i for i, token in enumerate(tokens) if "=" not in token)
                body.append((keyword, [node.lower() for node in tokens[1:last]], tokens[last].lower(),
                             tokens[last + 1:]))
    return found


# Magic's netlist is flat and keeps the schematic's ports. An inner net takes the name of its label
# in the top cell (xsume/e1 becomes xsume_e1) or else net_0_N; devices are numbered (X0, X1, ...,
# an HBT Xq0); coupling capacitors (Cw) and a resistor to ground on each floating piece (Rfloat)
# are added. The schematic's wire loads are left out, as the extraction replaces them.
def extracted_dfe(labels=()):
    """The flat dfe netlist, with labels in the form xsume/e1 (or fbp for the dfe's own nets)."""
    cells = subcircuits()
    ports, body = cells["dfe"]
    label_names = {label.lower().replace("/", "_") for label in labels}
    names = {}
    devices = []

    def net(node, path, port_map):
        if node in ("0", "gnd"):
            return "0"
        if node in port_map:
            return port_map[node]
        flat = "_".join(path + [node])
        if flat not in names:
            names[flat] = flat if flat in label_names else f"net_0_{len(names)}"
        return names[flat]

    def expand(instances, path, port_map):
        for instance, nodes, cell, parameters in instances:
            flat_nodes = [net(node, path, port_map) for node in nodes]
            if cell == WIRE_LOAD:
                continue
            if cell in cells:
                inner_ports, inner_body = cells[cell]
                expand(inner_body, path + [instance],
                       dict(zip([port.lower() for port in inner_ports], flat_nodes)))
            elif cell in netlist.KIT_CELLS:
                devices.append((cell, flat_nodes, parameters))
            else:
                raise ValueError(f"{cell}: neither a cell of the dfe nor a kit cell")

    expand(body, [], {port.lower(): port for port in ports})
    lines = ["* dfe, extracted by Magic", ".subckt dfe " + " ".join(ports)]
    hbts = 0
    for number, (cell, nodes, parameters) in enumerate(devices):
        if cell == "npn13g2":
            name, hbts = f"Xq{hbts}", hbts + 1
        else:
            name = f"X{number}"
        lines.append(" ".join([name] + nodes + [cell] + parameters))
    inner = sorted(set(names.values()))
    for number, node in enumerate(inner):
        lines.append(f"Cw{number} {node} VSS 1e-16")
    lines.append(f"Cw{len(inner)} net_0_{len(names)} VSS 1e-17")
    lines.append(f"Rfloat0 net_0_{len(names)} 0 1e15")
    lines.append(".ends dfe")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--label", action="append", default=[], help="an inner net labelled in the top cell")
    arguments = parser.parse_args()
    sys.stdout.write(extracted_dfe(arguments.label))


if __name__ == "__main__":
    main()
