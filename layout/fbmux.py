"""Layout of fbmux, the CML 2:1 that passes one data latch's decision to the IIR driver."""
import sys

import kit

# outline, shared with iir_driver so the middle column stacks
WIDTH = 29600
HEIGHT = 32600
CENTRE = WIDTH // 2

# edges: signal ports in a band outside each supply strap
PORT = 800
VSS_STRAP = (1100, 3100)
VCC_STRAP = (29500, 31500)

# rows, bottom to top
TAP_ROW = 1800                  # ptap under the VSS strap
TAIL_Y = 3700                   # bottom of the tail fingers
FINGER = 5000                   # w=10u ng=2
GATE_BAR = TAIL_Y + FINGER + 180
TAIL_BUS = (9600, 10600)
SELECT_Y = 12800
PAIR_Y = SELECT_Y + 6710        # the two npn rows share their ring edge
# YP below YN: the upper bus also couples to VCC, and of the two orders this one leaves the
# outputs within 0.3 fF of each other in extraction
YP_BUS = (23500, 24700)
YN_BUS = (25900, 27100)         # 1.2 um apart, which keeps their mutual capacitance low
LOAD_Y = 27900

# columns, as offsets from the centre line
NPN_PITCH = 6300                # neighbouring npn rings abut
TAIL_PITCH = 2400
TAIL_GAP = 1700                 # clear centre of the tail row, for the Y spines
SPINE = 1500                    # YP left, YN right, at the iir_driver inputs
INPUT = 1500                    # latch input drops, beside their transistor
SEL = 13400
VSS_COLUMN = 14200

# npn13G2 terminals from the cell origin
BASE_Y = -1140
COLLECTOR_Y = 1130
BAR = 900                       # half length of the base and collector bars
BAR_HALF = 120                  # half height of the bars
RING = (-3150, -3130, 3150, 3580)

# tail device
ACTIVE = 2060
DRAIN = 1030

# wires carrying the 1.0 mA tail or load current, 0.83 mA/um at most
CURRENT = 1200


def edge_port(cell, name, x, bottom, labels, columns=1):
    """A Metal3 port box from y = bottom, with its via down to Metal2; returns the via's y."""
    box = cell.rect("Metal3", x - PORT // 2, bottom, x + PORT // 2, bottom + PORT)
    y = bottom + PORT // 2
    cell.via(x, y, "Metal2", "Metal3", columns)
    pin(cell, name, "Metal3", box, labels)
    return y


def pin(cell, name, metal, box, labels):
    if labels:
        cell.label(name, metal, box)
    else:
        cell.port(name, metal, box)


def drop(cell, x, y1, y2, width, layer="Metal2"):
    """A vertical wire ending exactly at y1 and y2."""
    cell.rect(layer, x - width // 2, y1, x + width // 2, y2)


def supplies(cell, labels):
    vss = cell.rect("Metal3", 0, VSS_STRAP[0], WIDTH, VSS_STRAP[1])
    vcc = cell.rect("Metal3", 0, VCC_STRAP[0], WIDTH, VCC_STRAP[1])
    pin(cell, "VSS", "Metal3", vss, labels)
    pin(cell, "VCC", "Metal3", vcc, labels)


def tail(cell, lib):
    """Tail source: ten hv NMOS in one row, five each side of the centre line, which LVS merges
    into the schematic's m=10."""
    device = lib.device("nmosHV", w=10.0, l=0.5, ng=2)
    lefts = []
    for k in range(5):
        lefts.append(CENTRE - TAIL_GAP - ACTIVE - k * TAIL_PITCH)
        lefts.append(CENTRE + TAIL_GAP + k * TAIL_PITCH)
    lefts.sort()

    # substrate ties, one strip under the whole row
    tap = lib.device("ptap1", w=2 * (VSS_COLUMN + 300) / 1000, l=0.8)
    cell.place(tap, CENTRE - VSS_COLUMN - 300, TAP_ROW)
    for dx in (3000, 6000, 9000, 12000):
        for x in (CENTRE - dx, CENTRE + dx):
            cell.via(x, TAP_ROW + 400, "Metal1", "Metal3", columns=3)

    gates = []
    for left in lefts:
        placed = cell.place(device, left, TAIL_Y)
        source_left, _, source_right = placed["sd"]
        for _, strip in (source_left, source_right):
            cell.rect("Metal1", strip.left, TAP_ROW + 600, strip.right, strip.bottom)
        x = left + DRAIN
        cell.via(x, TAIL_Y + 4400, "Metal1", "Metal2", rows=2)
        drop(cell, x, TAIL_Y + 4100, TAIL_BUS[1], 300)
        cell.via(x, (TAIL_BUS[0] + TAIL_BUS[1]) // 2, "Metal2", "Metal3")
        gates += [box for _, box in placed["g"]]

    # gate bar: poly joined above the fingers, one contact a finger, out to VBN on the left
    cell.rect("GatPoly", gates[0].left, GATE_BAR, gates[-1].right, GATE_BAR + 360)
    for gate in gates:
        x = gate.center().x
        cell.rect("Cont", x - 80, GATE_BAR + 100, x + 80, GATE_BAR + 260)
    cell.rect("Metal1", CENTRE - SEL - 145, GATE_BAR + 50, gates[-1].right, GATE_BAR + 310)
    cell.via(CENTRE - SEL, GATE_BAR + 180, "Metal1", "Metal2")

    # tail node, tapped at the centre line so both select transistors see the same wire.
    # 1.0 mA rises in 1.5 um of Metal3 (0.67 mA/um); each arm of the bus carries half of it.
    first, last = lefts[0] + DRAIN, lefts[-1] + DRAIN
    cell.rect("Metal3", first - 400, TAIL_BUS[0], last + 400, TAIL_BUS[1])
    drop(cell, CENTRE, TAIL_BUS[0], SELECT_Y + 750, 1500, "Metal3")


def select_pair(cell, lib):
    """Select pair, centred under the A and B pairs; a mirror pair about the centre line."""
    npn = lib.npn13g2()
    for side in (-1, 1):
        x = CENTRE + side * NPN_PITCH
        cell.place(npn, x, SELECT_Y)
        cell.via(x, SELECT_Y, "Metal2", "Metal3", columns=3, rows=3)
        cell.via(x, SELECT_Y + COLLECTOR_Y, "Metal1", "Metal2", columns=4)

        # base to the clock drop in the margin
        sel = CENTRE + side * SEL
        cell.via(sel, SELECT_Y + BASE_Y, "Metal1", "Metal2")
        cell.rect("Metal1", min(sel, x + side * BAR), SELECT_Y + BASE_Y - BAR_HALF,
                  max(sel, x + side * BAR), SELECT_Y + BASE_Y + BAR_HALF)

    # emitters joined on Metal3
    cell.rect("Metal3", CENTRE - NPN_PITCH - 750, SELECT_Y - 750, CENTRE + NPN_PITCH + 750, SELECT_Y + 750)


def input_pairs(cell, lib):
    """A pair on the left, B pair on the right, each the mirror of the other about the centre line.

    Within a pair the P input transistor sits inside and the N one outside, so the emitter node
    drops to its select transistor from the pair's own centre. The collectors of the inner two
    (YN) and of the outer two (YP) join on Metal3 buses of the same length.
    """
    npn = lib.npn13g2()
    for side in (-1, 1):
        centre = CENTRE + side * NPN_PITCH
        inner = centre - side * NPN_PITCH // 2
        outer = centre + side * NPN_PITCH // 2
        for x in (inner, outer):
            cell.place(npn, x, PAIR_Y)
            cell.via(x, PAIR_Y, "Metal2", "Metal3", columns=3, rows=3)
            cell.via(x, PAIR_Y + COLLECTOR_Y, "Metal1", "Metal2", columns=4)

            # base bar out to its input drop, towards the pair centre
            toward = 1 if x < centre else -1
            x_input = x + toward * INPUT
            cell.via(x_input, PAIR_Y + BASE_Y, "Metal1", "Metal2")
            cell.rect("Metal1", min(x + toward * BAR, x_input), PAIR_Y + BASE_Y - BAR_HALF,
                      max(x + toward * BAR, x_input), PAIR_Y + BASE_Y + BAR_HALF)

        # emitter node: Metal3 across the pair, Metal2 down to the select collector
        half = CURRENT // 2
        cell.rect("Metal3", min(inner, outer) - half, PAIR_Y - half, max(inner, outer) + half, PAIR_Y + half)
        cell.via(centre, PAIR_Y, "Metal2", "Metal3", columns=2, rows=2)
        drop(cell, centre, SELECT_Y + COLLECTOR_Y - 100, PAIR_Y + 350, CURRENT)

        # collectors up to their bus
        for x, bus in ((inner, YN_BUS), (outer, YP_BUS)):
            y_bus = (bus[0] + bus[1]) // 2
            drop(cell, x, PAIR_Y + COLLECTOR_Y - 100, y_bus + 350, CURRENT)
            cell.via(x, y_bus, "Metal2", "Metal3", columns=2, rows=2)

    span = NPN_PITCH * 3 // 2 + CURRENT // 2
    for bus in (YN_BUS, YP_BUS):
        cell.rect("Metal3", CENTRE - span, bus[0], CENTRE + span, bus[1])


def loads(cell, lib):
    """Load resistors, a mirror pair over the Y spines."""
    resistor = lib.device("rppd", w=2.0, l=1.58)
    for side, bus in ((-1, YP_BUS), (1, YN_BUS)):
        x = CENTRE + side * SPINE
        placed = cell.place(resistor, x - 1000, LOAD_Y)
        head, top = placed["a"][1], placed["b"][1]
        cell.via(x, top.center().y, "Metal1", "Metal3", columns=4)
        cell.via(x, head.center().y, "Metal1", "Metal2", columns=4)

        # spine: 1 um down to its bus while it carries the load current, then thin to the port
        y_bus = (bus[0] + bus[1]) // 2
        drop(cell, x, y_bus - 350, head.center().y + 100, CURRENT)
        cell.via(x, y_bus, "Metal2", "Metal3", columns=2, rows=2)


def ring_ties(cell, lib):
    """Substrate ties on the outer ring edges of the npn rows, joined to the tail tap strip."""
    tap = lib.device("ptap1", w=0.5, l=(RING[3] - RING[1]) / 1000)
    for side in (-1, 1):
        x_ring = CENTRE + side * (NPN_PITCH * 3 // 2 - RING[0])
        left = x_ring - 500 if side > 0 else x_ring
        cell.place(tap, left, PAIR_Y + RING[1])
        column = CENTRE + side * VSS_COLUMN
        cell.rect("Metal1", min(column, left + 250), PAIR_Y - 500, max(column, left + 250), PAIR_Y + 500)
        cell.rect("Metal1", column - 300, TAP_ROW + 300, column + 300, PAIR_Y + 500)


def signals(cell, labels):
    """Port drops: straight Metal2 from each edge port to its device."""
    top = HEIGHT - PORT // 2
    for name, x in (("AN", -NPN_PITCH * 3 // 2 + INPUT), ("AP", -NPN_PITCH // 2 - INPUT),
                    ("BP", NPN_PITCH // 2 + INPUT), ("BN", NPN_PITCH * 3 // 2 - INPUT)):
        # equal drops for all four latch inputs, so neither latch is delayed against the other
        edge_port(cell, name, CENTRE + x, HEIGHT - PORT, labels)
        drop(cell, CENTRE + x, PAIR_Y + BASE_Y - 150, top, 300)
    for name, side in (("SELP", -1), ("SELN", 1)):
        edge_port(cell, name, CENTRE + side * SEL, HEIGHT - PORT, labels)
        drop(cell, CENTRE + side * SEL, SELECT_Y + BASE_Y - 150, top, 300)

    bottom = PORT // 2
    edge_port(cell, "VBN", CENTRE - SEL, 0, labels)
    drop(cell, CENTRE - SEL, bottom, GATE_BAR + 330, 300)
    for name, side, bus in (("YP", -1, YP_BUS), ("YN", 1, YN_BUS)):
        edge_port(cell, name, CENTRE + side * SPINE, 0, labels)
        drop(cell, CENTRE + side * SPINE, bottom, (bus[0] + bus[1]) // 2, 400)


def draw(lib, labels=False):
    cell = lib.cell("fbmux")
    supplies(cell, labels)
    tail(cell, lib)
    select_pair(cell, lib)
    input_pairs(cell, lib)
    loads(cell, lib)
    ring_ties(cell, lib)
    signals(cell, labels)
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "fbmux")
