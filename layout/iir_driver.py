"""Layout of iir_driver, the CML buffer between fbmux and the IIR filter."""
import sys

import kit
from fbmux import BAR, BAR_HALF, BASE_Y, CENTRE, COLLECTOR_Y, NPN_PITCH, PORT, RING, SPINE, VSS_STRAP, WIDTH
from fbmux import drop, edge_port, pin

# outline: the width of fbmux, inputs under its YP and YN
HEIGHT = 15100
VCC_STRAP = (12000, 14000)

# rows
PAIR_Y = 6700
LOAD_Y = 11500                  # rppd clear of the npn ring: TRANS 0.9 um from its poly, pSD 0.31 um

# columns, as offsets from the centre line
OUTPUT = 1500                   # output drop beside its transistor, away from the centre


def supplies(cell, labels):
    vss = cell.rect("Metal3", 0, VSS_STRAP[0], WIDTH, VSS_STRAP[1])
    vcc = cell.rect("Metal3", 0, VCC_STRAP[0], WIDTH, VCC_STRAP[1])
    pin(cell, "VSS", "Metal3", vss, labels)
    pin(cell, "VCC", "Metal3", vcc, labels)


def pair(cell, lib, labels):
    """Driver pair with its loads, a mirror pair about the centre line, rings abutting.

    Q1 (INP, OUTN) is on the left under the YP spine of fbmux, Q2 on the right; each load sits
    straight over its collector.
    """
    npn = lib.npn13g2()
    resistor = lib.device("rppd", w=1.0, l=1.19)
    top = HEIGHT - PORT // 2
    for side, name_in, name_out in ((-1, "INP", "OUTN"), (1, "INN", "OUTP")):
        x = CENTRE + side * NPN_PITCH // 2
        cell.place(npn, x, PAIR_Y)
        cell.via(x, PAIR_Y, "Metal2", "Metal3", columns=3, rows=3)

        # load over the collector, joined by 1 um of Metal1
        placed = cell.place(resistor, x - 500, LOAD_Y)
        head, top_head = placed["a"][1], placed["b"][1]
        cell.rect("Metal1", x - 500, PAIR_Y + COLLECTOR_Y - BAR_HALF, x + 500, head.center().y)
        cell.via(x, top_head.center().y, "Metal1", "Metal3", columns=3)

        # input spine from the top edge to the inner end of the base bar
        x_in = CENTRE + side * SPINE
        edge_port(cell, name_in, x_in, HEIGHT - PORT, labels)
        drop(cell, x_in, PAIR_Y + BASE_Y - 150, top, 400)
        cell.via(x_in, PAIR_Y + BASE_Y, "Metal1", "Metal2")
        cell.rect("Metal1", min(x - side * BAR, x_in), PAIR_Y + BASE_Y - BAR_HALF,
                  max(x - side * BAR, x_in), PAIR_Y + BASE_Y + BAR_HALF)

        # output from the outer end of the collector bar down to the bottom edge
        x_out = x + side * OUTPUT
        cell.rect("Metal1", min(x + side * BAR, x_out), PAIR_Y + COLLECTOR_Y - BAR_HALF,
                  max(x + side * BAR, x_out), PAIR_Y + COLLECTOR_Y + BAR_HALF)
        cell.via(x_out, PAIR_Y + COLLECTOR_Y, "Metal1", "Metal2")
        edge_port(cell, name_out, x_out, 0, labels)
        drop(cell, x_out, PORT // 2, PAIR_Y + COLLECTOR_Y + 150, 300)

    # tail: emitters joined on Metal3 and taken down the centre line. Code 31 of the IIR DAC gives
    # 0.62 mA, so 1 um of Metal1 to Metal3 here and in the loads stays at 0.62 mA/um.
    cell.rect("Metal3", CENTRE - NPN_PITCH // 2 - 500, PAIR_Y - 500, CENTRE + NPN_PITCH // 2 + 500, PAIR_Y + 500)
    cell.via(CENTRE, PAIR_Y, "Metal2", "Metal3", columns=2, rows=2)
    # two cuts into the port: 0.62 mA against 0.4 mA a cut
    edge_port(cell, "ITAIL", CENTRE, 0, labels, columns=2)
    drop(cell, CENTRE, PORT // 2, PAIR_Y + 350, 1000)


def ring_ties(cell, lib):
    """Substrate ties on the outer ring edges, taken down to the VSS strap."""
    tap = lib.device("ptap1", w=0.5, l=(RING[3] - RING[1]) / 1000)
    for side in (-1, 1):
        x_ring = CENTRE + side * (NPN_PITCH // 2 - RING[0])
        left = x_ring - 500 if side > 0 else x_ring
        cell.place(tap, left, PAIR_Y + RING[1])
        cell.rect("Metal1", left, VSS_STRAP[0] + 500, left + 500, PAIR_Y)
        cell.via(left + 250, VSS_STRAP[0] + 1000, "Metal1", "Metal3", rows=3)


def draw(lib, labels=False):
    cell = lib.cell("iir_driver")
    supplies(cell, labels)
    pair(cell, lib, labels)
    ring_ties(cell, lib)
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "iir_driver")
