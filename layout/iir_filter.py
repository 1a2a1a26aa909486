"""IIR filter layout: RC low-pass with switched MIM capacitors and emitter followers, P half mirrored into N."""
import sys

import kit
from kit import pya

# The P half is drawn left of the centre line and every shape of it is reflected
# into the N half, so the two filter nodes see the same wiring. Only the level
# shifters, their loads and the bias and code wiring sit on the centre line.
CENTRE = 35800
WIDTH = 2 * CENTRE
PORT = 800

# rails and buses, bottom up; the output buses sit 1.2 um from an AC ground on each side
VSS_Y = (1200, 3200)
VDD_Y = (3600, 5600)
OUT_Y = {"P": (6800, 7400), "N": (9400, 10000)}
SHIELD_Y = (11200, 11800)       # VSS, between the outputs and the plates
VBN_Y = (13560, 13860)
VBN_X = CENTRE + 5160           # its port, 2 um right of T2
VSS_RISER_X = 400

# capacitor rows: the top row has its contacts on its lower edge, the bottom row on its upper edge
BOTTOM_ROW = 21660              # upper edge of the bottom row's Metal5
TAB = 1430                      # TopMetal1 tab beyond the Metal5 edge
TAB_VIA = 610                   # tab via centre beyond the Metal5 edge
PLATE_VIA = 300                 # bottom plate via inside the Metal5 margin

# channel between the rows
TIE_ROW = BOTTOM_ROW + 200      # substrate ties under the VSS bar
TIE_X = (1000, 5000, 13000, 17800, 24000, 27050, 31800)
SWITCH_ROW = BOTTOM_ROW + 2100  # switch active, 1.8 um fingers
DRAIN_Y = SWITCH_ROW + 900
SWITCH_GATE_Y = SWITCH_ROW + 2130
G_Y = {bit: SWITCH_ROW + 2800 + 600 * bit for bit in range(3)}
HOLD_ROW = SWITCH_ROW + 5000
HOLD_GATE_X = -250              # hold gate contact from the hold's left edge
WELL_Y = (HOLD_ROW - 700, HOLD_ROW + 1400)
WELL_X = 6110                   # left end of the hold well
WELL_TIE_ROW = HOLD_ROW - 400
WELL_TIE_X = 11800
VCC_LINE_Y = HOLD_ROW + 1200
FP_Y = HOLD_ROW + 1600
TOP_ROW = FP_Y + TAB_VIA        # lower edge of the top row's Metal5

# name: (w um, left edge of Metal5, row, fp tab x, bottom plate via x)
CAPS = {
    "c2": (11.4, 1000, TOP_ROW, 11720, 7660),
    "c0": (5.7, 14400, TOP_ROW, 16280, 15280),
    "c1": (8.06, 1000, BOTTOM_ROW, 8380, 9980),
    "cf": (3.5, 11060, BOTTOM_ROW, 13410, 11500),
}
# bit: (finger pairs, left edge, gate contact x), drains on the plate wire of the same bit
SWITCHES = {2: (4, 1700, 2265), 1: (2, 9000, 12055), 0: (1, 14300, 16050)}

# followers and level shifters
NPN = (27050, TOP_ROW + 3190)
NPN_TIE = (30800, NPN[1] - 500)
RESISTOR = (22100, TOP_ROW + 90)
SINK = (26520, VBN_Y[1] + 800)
OUT_X = 27550
SHIFTER_X = (CENTRE - 2800, CENTRE, CENTRE + 2800)
SHIFTER_ROW = SWITCH_ROW + 400
LOAD_ROWS = (HOLD_ROW + 1800, HOLD_ROW + 2900, HOLD_ROW + 4000)
VDD_RISER_X = 31950

VCC_Y = (TOP_ROW + 12890, TOP_ROW + 14890)
HEIGHT = VCC_Y[1] + 1100

W_SIGNAL = 300


def tgo(cell, x1, y1, x2, y2):
    """Thick gate oxide over a group of hv devices."""
    cell.cell.shapes(cell.lib.layout.layer(44, 0)).insert(pya.Box(x1, y1, x2, y2))


def contact(lib, top="Metal1"):
    """The kit's via stack from gate poly up to a metal."""
    return lib.device("via_stack", b_layer="GatPoly", t_layer=top, vn_columns=1, vn_rows=1)


class Mirrored:
    """Draws each P-half shape and its reflection about the centre line."""

    def __init__(self, cell):
        self.cell = cell
        self.lib = cell.lib

    @staticmethod
    def x(x):
        return 2 * CENTRE - x

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, x1, y1, x2, y2)
        self.cell.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def wire(self, layer, points, width=W_SIGNAL):
        self.cell.wire(layer, points, width)
        self.cell.wire(layer, [(self.x(x), y) for x, y in points], width)

    def via(self, x, y, bottom, top):
        self.cell.via(x, y, bottom, top)
        self.cell.via(self.x(x), y, bottom, top)

    def place(self, device, x, y, rotate=0):
        placed = self.cell.place(device, x, y, rotate)
        mirror = pya.Trans(2 * CENTRE, 0) * pya.Trans(pya.Trans.M90) * pya.Trans(rotate // 90, False, x, y)
        self.cell.place(device, mirror.disp.x, mirror.disp.y, mirror.angle * 90, mirror.is_mirror())
        return placed

    def tgo(self, x1, y1, x2, y2):
        tgo(self.cell, x1, y1, x2, y2)
        tgo(self.cell, self.x(x2), y1, self.x(x1), y2)


def stack(half, x, y, bottom, top, pad=400):
    """A via stack with square pads on the metals in between, which alone would be under the area rule."""
    half.via(x, y, bottom, top)
    for metal in kit.METALS[kit.METALS.index(bottom) + 1:kit.METALS.index(top)]:
        half.rect(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)


def jumper(half, x, y_from, g):
    """Metal2 from a pad at (x, y_from) to code line g, so it can cross the other code lines."""
    half.wire("Metal2", [(x, y_from), (x, G_Y[g])])
    half.via(x, G_Y[g], "Metal1", "Metal2")


# capacitors

def capacitor(half, w, x, row, tab_x, plate_x):
    """A cap_cmim with its top plate on fp and a plate via for its bottom plate.

    The top plate (TopMetal1) faces the filter node. It sits over the bottom plate, which
    screens it from the substrate, so fp only carries the tab. The bottom plate (Metal5,
    about 7 aF/um2 and 28 aF/um of edge to substrate) goes to the switch node, or to VSS for
    the fixed cap. This is also the order the kit's LVS reads (top plate first). Note that
    at TAUCODE 0 the holds tie every plate node to fp, so the bottom-plate parasitic still
    loads fp there. x is the left edge of the Metal5 plate; row is TOP_ROW (contacts below)
    or BOTTOM_ROW (contacts above). Returns the y of the fp tab via and of the plate via.
    """
    size = kit.nm(w) + 1200
    bottom = row if row == TOP_ROW else row - size
    cap = half.place(half.lib.device("cmim", w=w, l=w), x + 600, bottom + 600)
    plate = cap["top"][1]
    if row == TOP_ROW:
        tab_y, plate_y = row - TAB_VIA, row + PLATE_VIA
        half.rect("TopMetal1", tab_x - 820, row - TAB, tab_x + 820, plate.bottom + 200)
    else:
        tab_y, plate_y = row + TAB_VIA, row - PLATE_VIA
        half.rect("TopMetal1", tab_x - 820, plate.top - 200, tab_x + 820, row + TAB)
    stack(half, tab_x, tab_y, "Metal3", "TopMetal1")
    stack(half, plate_x, plate_y, "Metal2", "Metal5")
    return tab_y, plate_y


def capacitors(half):
    """Fixed and switched caps, 2 x 2 a half, their fp tabs gathered near the middle of the bank.

    The P and N banks are mirror images, so both filter nodes carry the same plate and
    tab parasitics. fp runs on Metal3 just under the top row, from the leftmost hold to
    the npn base; the bottom-row tabs reach it through Metal3 stubs.
    """
    for w, x, row, tab_x, plate_x in CAPS.values():
        tab_y, _ = capacitor(half, w, x, row, tab_x, plate_x)
        if row == BOTTOM_ROW:
            half.wire("Metal3", [(tab_x, tab_y), (tab_x, FP_Y)])
    # fixed cap's bottom plate to the VSS bar
    x, y = CAPS["cf"][4], BOTTOM_ROW - PLATE_VIA
    half.wire("Metal2", [(x, y), (x, TIE_ROW + 500)])
    half.via(x, TIE_ROW + 500, "Metal1", "Metal2")
    # fp line, from the source of c2's hold to the npn base
    half.wire("Metal3", [(CAPS["c2"][4] - 780, FP_Y), (NPN[0] - 750, FP_Y)])


# plate switches and holds

def switch(half, m, x, gate_x, g):
    """Plate switch: m pairs of 1.8 um hv NMOS fingers, sources to the VSS bar, drains joined on Metal2."""
    device = half.lib.device("nmosHV", w=3.6 * m, l=0.45, ng=2 * m)
    placed = half.place(device, x, SWITCH_ROW)
    strips = [box for _, box in placed["sd"]]
    for box in strips[0::2]:
        half.rect("Metal1", box.left, TIE_ROW + 970, box.right, box.bottom)
    drains = [box.center().x for box in strips[1::2]]
    for drain in drains:
        half.via(drain, DRAIN_Y, "Metal1", "Metal2")
    if len(drains) > 1:
        half.wire("Metal2", [(drains[0], DRAIN_Y), (drains[-1], DRAIN_Y)])
    gates = [box for _, box in placed["g"]]
    half.rect("GatPoly", min(gates[0].left, gate_x - 150), gates[0].top - 20,
              max(gates[-1].right, gate_x + 150), SWITCH_GATE_Y + 150)
    half.place(contact(half.lib, "Metal2"), gate_x, SWITCH_GATE_Y)
    half.rect("Metal1", gate_x - 150, SWITCH_GATE_Y - 105, gate_x + 150, SWITCH_GATE_Y + 215)
    jumper(half, gate_x, SWITCH_GATE_Y, g)


def hold(half, drain_x, g):
    """Off-plate hold: hv PMOS, source on fp, drain on the plate, gate from below.

    The gate contact sits out beyond the source, not between source and drain, to keep its
    jumper away from the plate wire: at TAUCODE 0 every plate node loads fp.
    """
    x = drain_x - 930
    half.place(half.lib.device("pmosHV", w=0.3, l=0.4, ng=1), x, HOLD_ROW)
    half.rect("GatPoly", x + HOLD_GATE_X - 150, HOLD_ROW - 490, x + 740, HOLD_ROW - 170)
    half.place(contact(half.lib, "Metal2"), x + HOLD_GATE_X, HOLD_ROW - 340)
    half.rect("Metal1", x + HOLD_GATE_X - 150, HOLD_ROW - 555, x + HOLD_GATE_X + 150, HOLD_ROW - 235)
    jumper(half, x + HOLD_GATE_X, HOLD_ROW - 340, g)
    # the 0.3 um strips need wider Metal1 pads for the area rule
    for strip in (x + 150, drain_x):
        half.rect("Metal1", strip - 150, HOLD_ROW - 10, strip + 150, HOLD_ROW + 310)
    half.via(x + 150, HOLD_ROW + 150, "Metal1", "Metal3")
    half.rect("Metal2", x, HOLD_ROW + 50, x + 300, HOLD_ROW + 530)
    half.wire("Metal3", [(x + 150, HOLD_ROW + 150), (x + 150, FP_Y)])
    half.via(drain_x, HOLD_ROW + 150, "Metal1", "Metal2")


def switches_and_holds(half):
    """Each plate node b runs straight on Metal2 from its plate via past its hold to its switch.

    The switches are binary like the caps (4, 2 and 1 finger pairs, one device each), and
    each sits under the plate wire of its bit, as does its hold. P and N match by mirroring.
    """
    for bit, (pairs, x, gate_x) in SWITCHES.items():
        switch(half, pairs, x, gate_x, bit)
        _, _, row, _, plate_x = CAPS[f"c{bit}"]
        plate_y = row + PLATE_VIA if row == TOP_ROW else row - PLATE_VIA
        hold(half, plate_x, bit)
        half.wire("Metal2", [(plate_x, plate_y), (plate_x, DRAIN_Y if row == TOP_ROW else HOLD_ROW + 150)])
    half.tgo(1430, SWITCH_ROW - 520, 16530, SWITCH_ROW + 2320)
    half.tgo(WELL_X, HOLD_ROW - 620, 10750, HOLD_ROW + 920)
    half.tgo(13730, HOLD_ROW - 620, 16050, HOLD_ROW + 920)


# substrate and well

def ties(cell, half):
    """VSS bar along the channel with substrate ties, and the hold well with its VCC ties."""
    # 0.94 um of Metal1, carrying both sinks' 0.2 mA out to the risers
    cell.rect("Metal1", VSS_RISER_X - 250, TIE_ROW + 30, WIDTH - VSS_RISER_X + 250, TIE_ROW + 970)
    ptap = cell.lib.device("ptap1", w=1.0, l=1.0)
    for x in TIE_X:
        half.place(ptap, x, TIE_ROW)
    cell.place(ptap, CENTRE - 500, TIE_ROW)
    # outer VSS risers to the strap
    half.wire("Metal2", [(VSS_RISER_X, sum(VSS_Y) // 2), (VSS_RISER_X, TIE_ROW + 500)], 500)
    half.via(VSS_RISER_X, sum(VSS_Y) // 2, "Metal2", "Metal3")
    half.via(VSS_RISER_X, TIE_ROW + 500, "Metal1", "Metal2")

    # one N-well under the holds of both halves and the level-shifter loads
    cell.rect("NWell", WELL_X, WELL_Y[0], WIDTH - WELL_X, WELL_Y[1])
    cell.rect("NWell", CENTRE - 3460, WELL_Y[0], CENTRE + 3460, LOAD_ROWS[2] + 1620)
    ntap = cell.lib.device("ntap1", w=1.0, l=1.0)
    half.place(ntap, WELL_TIE_X, WELL_TIE_ROW)
    half.rect("Metal1", WELL_TIE_X + 80, WELL_TIE_ROW + 900, WELL_TIE_X + 920, VCC_LINE_Y)
    cell.place(ntap, CENTRE - 500, WELL_TIE_ROW)
    cell.rect("Metal1", CENTRE - 420, WELL_TIE_ROW + 900, CENTRE + 420, VCC_LINE_Y)
    cell.wire("Metal1", [(WELL_TIE_X + 500, VCC_LINE_Y), (WIDTH - WELL_TIE_X - 500, VCC_LINE_Y)], W_SIGNAL)


# followers

def followers(half):
    """Series resistor, emitter follower (npn13G2 on fp) and its 100 uA hv NMOS sink.

    They stand beside the bank on the centre side; P and N match by mirroring.
    """
    lib = half.lib
    x, y = NPN
    half.place(lib.npn13g2(), x, y)
    # base to fp
    half.via(x - 750, y - 1140, "Metal1", "Metal3")
    half.rect("Metal2", x - 895, y - 1620, x - 605, y - 1040)
    half.wire("Metal3", [(x - 750, y - 1140), (x - 750, FP_Y)])
    # collector to VCC
    half.via(x, y + 1130, "Metal1", "Metal3")
    half.rect("Metal2", x - 145, y + 1030, x + 145, y + 1530)
    half.wire("Metal3", [(x, y + 1130), (x, VCC_Y[0] + 200)])
    # tie beside the npn, down to the VSS bar on Metal2
    tx, ty = NPN_TIE
    half.place(lib.device("ptap1", w=1.0, l=1.0), tx, ty)
    half.via(tx + 500, ty + 500, "Metal1", "Metal2")
    half.wire("Metal2", [(tx + 500, ty + 500), (tx + 500, TIE_ROW + 500)])
    half.via(tx + 500, TIE_ROW + 500, "Metal1", "Metal2")

    # series resistor: INP on its upper head, fp on its lower head
    rx, ry = RESISTOR
    res = half.place(lib.device("rppd", w=1.0, l=3.6), rx, ry)
    low = res["a"][1].center()
    high = res["b"][1].center()
    stack(half, low.x, low.y, "Metal1", "Metal3")
    half.wire("Metal3", [(low.x, low.y), (low.x, FP_Y)])
    half.via(high.x, high.y, "Metal1", "Metal2")
    half.wire("Metal2", [(high.x, high.y), (high.x, HEIGHT - PORT // 2)])
    half.via(high.x, HEIGHT - PORT // 2, "Metal2", "Metal3")

    # sink: 10 um hv NMOS, its drain on the emitter wire
    sx, sy = SINK
    sink = half.place(lib.device("nmosHV", w=10.0, l=0.5, ng=2), sx, sy)
    strips = [box for _, box in sink["sd"]]
    for box in strips[0::2]:
        half.rect("Metal1", box.left, box.top, box.right, TIE_ROW + 100)
    gates = [box for _, box in sink["g"]]
    half.rect("GatPoly", gates[0].left, sy - 500, gates[-1].right, gates[0].bottom + 20)
    half.place(contact(lib), gates[0].center().x, sy - 350)
    half.rect("Metal1", gates[0].center().x - 130, VBN_Y[0], gates[0].center().x + 130, sy - 270)
    half.via(OUT_X, sy + 2500, "Metal1", "Metal2")
    half.tgo(sx - 270, sy - 520, sx + 2330, sy + 5520)


def outputs(cell, half):
    """Emitter wires and full-width buses, with a VSS shield line above them.

    Each emitter wire carries 100 uA on 0.5 um of Metal2, where 1 mA/um would allow 0.1 um.
    OUTP has VDD 1.2 um below it and OUTN the shield 1.2 um above it, so both see the same load.
    """
    x, y = NPN
    for side, out_x in (("P", OUT_X), ("N", half.x(OUT_X))):
        bus = sum(OUT_Y[side]) // 2
        cell.wire("Metal2", [(out_x, y), (out_x, bus)], 500)
        cell.via(out_x, bus, "Metal2", "Metal3")
    for side in ("P", "N"):
        cell.rect("Metal3", 0, OUT_Y[side][0], WIDTH, OUT_Y[side][1])
    cell.rect("Metal3", 0, SHIELD_Y[0], WIDTH, SHIELD_Y[1])
    half.via(VSS_RISER_X, sum(SHIELD_Y) // 2, "Metal2", "Metal3")


# level shifters

def level_shifters(cell):
    """Three shifters on the centre line: hv NMOS (gate VDD, source on the code bit) and a 5 um hv PMOS load."""
    lib = cell.lib
    nmos = lib.device("nmosHV", w=1.0, l=0.5, ng=1)
    for k, x in enumerate(SHIFTER_X):
        cell.place(nmos, x - 590, SHIFTER_ROW)
        # source to the code bit port below, drain up to its code line
        cell.via(x - 440, SHIFTER_ROW + 500, "Metal1", "Metal2")
        cell.wire("Metal2", [(x - 440, PORT // 2), (x - 440, SHIFTER_ROW + 500)], W_SIGNAL)
        cell.via(x - 440, PORT // 2, "Metal2", "Metal3")
        cell.via(x + 440, SHIFTER_ROW + 500, "Metal1", "Metal2")
        cell.wire("Metal2", [(x + 440, SHIFTER_ROW + 500), (x + 440, G_Y[k])], W_SIGNAL)
        cell.via(x + 440, G_Y[k], "Metal1", "Metal2")
    # gates joined above the actives, to VDD
    top = SHIFTER_ROW + 1000 + 160
    cell.rect("GatPoly", VDD_RISER_X - 150, top, SHIFTER_X[2] + 250, top + 300)
    cell.place(contact(lib, "Metal2"), VDD_RISER_X, top + 150)
    cell.rect("Metal1", VDD_RISER_X - 150, top + 45, VDD_RISER_X + 150, top + 365)
    cell.wire("Metal2", [(VDD_RISER_X, sum(VDD_Y) // 2), (VDD_RISER_X, top + 150)], W_SIGNAL)
    cell.via(VDD_RISER_X, sum(VDD_Y) // 2, "Metal2", "Metal3")
    tgo(cell, SHIFTER_X[0] - 860, SHIFTER_ROW - 520, SHIFTER_X[2] + 860, SHIFTER_ROW + 1520)

    # loads stacked on the centre line, one gate poly for all three, to VSS through the P npn's tie
    pmos = lib.device("pmosHV", w=0.5, l=5.0, ng=1)
    left = CENTRE - 2840
    for y in LOAD_ROWS:
        cell.place(pmos, left, y)
    cell.rect("GatPoly", left + 340, LOAD_ROWS[0], left + 5340, LOAD_ROWS[2] + 500)
    cell.rect("GatPoly", left + 340, LOAD_ROWS[2] + 500, left + 740, LOAD_ROWS[2] + 1550)
    cell.place(contact(lib), left + 540, LOAD_ROWS[2] + 1400)
    cell.wire("Metal1", [(NPN_TIE[0] + 500, LOAD_ROWS[2] + 1400), (left + 540, LOAD_ROWS[2] + 1400)], W_SIGNAL)
    # sources to VCC
    cell.rect("Metal1", left + 70, VCC_LINE_Y, left + 230, LOAD_ROWS[2] + 500)
    stack(cell, left + 150, LOAD_ROWS[2] + 250, "Metal1", "Metal3")
    cell.wire("Metal3", [(left + 150, LOAD_ROWS[2] + 250), (left + 150, VCC_Y[0] + 200)], W_SIGNAL)
    # drains down to the code lines
    drain = left + 5530
    for k, y in enumerate(LOAD_ROWS):
        x = drain - 600 * k
        cell.via(drain, y + 250, "Metal1", "Metal2")
        cell.wire("Metal2", [(drain, y + 250), (x, y + 250), (x, G_Y[k])], W_SIGNAL)
        cell.via(x, G_Y[k], "Metal1", "Metal2")
    tgo(cell, left - 620, LOAD_ROWS[0] - 620, left + 6300, LOAD_ROWS[2] + 1120)


def code_lines(cell):
    """g0 to g2 on Metal1 across both halves, from the leftmost tap (switch or hold gate) of each."""
    for g, y in G_Y.items():
        end = min(SWITCHES[g][2], CAPS[f"c{g}"][4] - 930 + HOLD_GATE_X)
        cell.wire("Metal1", [(end, y), (WIDTH - end, y)], W_SIGNAL)


def bias(cell):
    """VBN from its port to both sink gates."""
    cell.wire("Metal1", [(SINK[0] + 590, sum(VBN_Y) // 2), (WIDTH - SINK[0] - 590, sum(VBN_Y) // 2)], W_SIGNAL)
    cell.wire("Metal2", [(VBN_X, PORT // 2), (VBN_X, sum(VBN_Y) // 2)], W_SIGNAL)
    cell.via(VBN_X, PORT // 2, "Metal2", "Metal3")
    cell.via(VBN_X, sum(VBN_Y) // 2, "Metal1", "Metal2")


def rails(cell):
    """Metal3 straps across the whole width."""
    for y1, y2 in (VSS_Y, VDD_Y, VCC_Y):
        cell.rect("Metal3", 0, y1, WIDTH, y2)


def ports(cell, labels):
    """Metal3 port boxes on their edges. OUTP_R and OUTN_R are recorded, never labelled."""
    def box(x1, y1, x2, y2):
        return pya.Box(x1, y1, x2, y2)

    r = PORT // 2
    resistor_x = RESISTOR[0] + 500
    edge = {
        "INP": box(resistor_x - r, HEIGHT - PORT, resistor_x + r, HEIGHT),
        "INN": box(WIDTH - resistor_x - r, HEIGHT - PORT, WIDTH - resistor_x + r, HEIGHT),
        "OUTP": box(0, OUT_Y["P"][0], PORT, OUT_Y["P"][1]),
        "OUTN": box(0, OUT_Y["N"][0], PORT, OUT_Y["N"][1]),
        "OUTP_R": box(WIDTH - PORT, OUT_Y["P"][0], WIDTH, OUT_Y["P"][1]),
        "OUTN_R": box(WIDTH - PORT, OUT_Y["N"][0], WIDTH, OUT_Y["N"][1]),
        "VBN": box(VBN_X - r, 0, VBN_X + r, PORT),
        "VSS": box(0, VSS_Y[0], WIDTH, VSS_Y[1]),
        "VDD": box(0, VDD_Y[0], WIDTH, VDD_Y[1]),
        "VCC": box(0, VCC_Y[0], WIDTH, VCC_Y[1]),
    }
    for k, x in enumerate(SHIFTER_X):
        edge[f"T{k}"] = box(x - 440 - r, 0, x - 440 + r, PORT)
    for name, shape in edge.items():
        if name not in ("VSS", "VDD", "VCC") and not name.startswith("OUT"):
            cell.rect("Metal3", shape.left, shape.bottom, shape.right, shape.top)
        if labels and not name.endswith("_R"):
            cell.label(name, "Metal3", shape)
        else:
            cell.port(name, "Metal3", shape)


def draw(lib, labels=False):
    cell = lib.cell("iir_filter")
    half = Mirrored(cell)
    rails(cell)
    capacitors(half)
    switches_and_holds(half)
    ties(cell, half)
    followers(half)
    outputs(cell, half)
    level_shifters(cell)
    code_lines(cell)
    bias(cell)
    ports(cell, labels)
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "iir_filter")
