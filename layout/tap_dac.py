"""Tap DAC layout: 31 unit sources and their code switches under the npn13G2 cascode."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import pya  # noqa: E402

# Devices, as in circuits/tap_dac.sp
UNIT = dict(w=2.0, l=1.0, ng=1)          # unit source, 20 uA
SWITCH = dict(w=1.0, l=0.13, ng=1)       # unit code switch
BLEED = dict(w=0.15, l=5.0, ng=1)        # cell bleed, lv pmos
CAS_BLEED = dict(w=0.15, l=10.0, ng=1)   # cascode bleed, lv nmos

# Unit array: bit of each column, left to right; both rows of a column hold the same bit.
# Common centroid: the columns are mirror symmetric about the centre, so every bit of 4 units or more
# has its centroid there in x and in y. Bit 1 and bit 0 take the two middle columns (bit 0 in the
# lower row only, the slot above it is the dummy). Of the mirror-symmetric orders, this one has the
# smallest worst code step for a bowl-shaped gradient across the row.
COLUMN_BITS = [4, 3, 2, 4, 4, 3, 4, 1, 0, 4, 3, 4, 4, 2, 3, 4]
DUMMY_SLOT = (1, 8)  # (row, column)

# Cell, nm
WIDTH = 51200
HEIGHT = 31600
CENTRE = WIDTH // 2

# Columns (x). A pair is unit|switch switch|unit and pairs abut unit to unit, so every unit has its
# switch on the drain side and a unit or a dummy on the source side, each 0.21 um away (Act.b).
UNIT_ACTIVE = 1680
SWITCH_ACTIVE = 810
SWITCH_OFFSET = 1890
PAIR = 5610
PAIR_PITCH = 5820
SPACE = 210
ARRAY_LEFT = CENTRE - (7 * PAIR_PITCH + PAIR) // 2
ARRAY_RIGHT = ARRAY_LEFT + 7 * PAIR_PITCH + PAIR
SIDE_DUMMIES = (ARRAY_LEFT - SPACE - UNIT_ACTIVE, ARRAY_RIGHT + SPACE)

# Rows (y). Row 0 is given upward from its active bottom; row 1 is its mirror about AXIS, and the
# channel between them holds the ten bit tracks that both rows share.
ROW0 = 10750
AXIS = 4540
SWITCH_Y = 1000              # switch beside the upper half of its unit
VBL_HEAD = (-570, -180)      # unit gate poly head
VBL_PAD = (-550, -290)       # its contacts and Metal1
VBL_TRACK = (-560, -280)
VSS_TRACK = (100, 800)
VSS_CUTS = (245, 655)
CAS_TRACK = (1200, 1900)
CAS_CUTS = (1350, 1760)
SWITCH_HEAD = (2180, 2530)   # switch gate poly head
SWITCH_PAD = (2250, 2510)
TRACK0 = 2470                # C0..C4, then d0..d4
TRACK_PITCH = 460
TRACK_WIDTH = 240
DUMMY_ROW = (-2950, -950)
DUMMY_HEAD = (-3520, -3130)
DUMMY_PAD = (-3500, -3240)
PTAP_ROW = (-4150, -3650)
CUT_PITCH = 410              # two via cuts side by side

# Supplies and bottom ports
VSS_RAIL = (0, 3200)
VDD_RAIL = (3600, 5600)
PORT = 800
NOTCH = 300                  # VSS rail clearance round a bottom port
RISER_FOOT = 6050            # Metal2 bridges under the rails come up to Metal3 here

# Metal3 risers, offsets from the centre, mirror symmetric
RISER_VBL = 0
RISER_CAS = 2400
RISER_VSS = (8200, 18000)
RISER_C = (3400, 6200, 10200, 13000, 15800)   # C0..C4 on the right, down to their ports
RISER_D = (3400, 6200, 10200, 13000, 15800)   # d0..d4 on the left, up to the bleeds
RISER_SUPPLY = 21400                          # VDD on the left, VCAS on the right

# Top band
NPN = (CENTRE, 27730)
CAS_BAR = (24650, 25400)
NPN_TIES = (3750, 24500)     # ptap1 beside the npn ring: centre offset and bottom
BLEED_X = CENTRE - 20870     # gate spine under the outer left VSS riser
BLEED_Y = 25800
BLEED_PITCH = 1100
BLEED_GATE = 2870
CAS_BLEED_X = CENTRE - 15740
CAS_BLEED_Y = 24700


def row_y(row, y):
    return ROW0 + y if row == 0 else ROW0 + 2 * AXIS - y


def row_span(row, y1, y2):
    a, b = row_y(row, y1), row_y(row, y2)
    return min(a, b), max(a, b)


def track_y(name):
    """Centre of channel track C0..C4 or d0..d4, relative to row 0."""
    index = int(name[1]) + (0 if name[0] == "C" else 5)
    return TRACK0 + index * TRACK_PITCH


def box(cell, layer, x1, x2, y_span):
    return cell.rect(layer, x1, y_span[0], x2, y_span[1])


def via(cell, x, y, bottom, top, pads=None):
    """Cuts stacked at (x, y) from metal bottom to metal top; pads gives a metal's (w, h), None for none."""
    sizes = {"Metal1": (310, 300), "Metal2": (400, 400), "Metal3": (400, 400)}
    sizes.update(pads or {})
    metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
    for metal in metals:
        if sizes.get(metal):
            w, h = sizes[metal]
            cell.rect(metal, x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    for metal in metals[:-1]:
        cell.rect(kit.VIA_ABOVE[metal], x - 95, y - 95, x + 95, y + 95)


def bare_via(cell, x, y, bottom, top):
    """Cuts only, where the wires on both sides already enclose them."""
    via(cell, x, y, bottom, top, {metal: None for metal in kit.METALS})


def contact(cell, x, y):
    cell.rect("Cont", x - 80, y - 80, x + 80, y + 80)


# Unit array

def slot_x(column):
    """Unit and switch active left edges of a column."""
    pair = ARRAY_LEFT + (column // 2) * PAIR_PITCH
    if column % 2 == 0:
        return pair, pair + SWITCH_OFFSET
    return pair + PAIR - UNIT_ACTIVE, pair + PAIR - SWITCH_OFFSET - SWITCH_ACTIVE


def strip_cuts(cell, strip, row, cuts):
    """Via1 on a 0.16 um strip, widened to 0.21 um round the cuts."""
    x = strip.center().x
    box(cell, "Metal1", x - 105, x + 105, row_span(row, cuts[0] - 145, cuts[-1] + 145))
    for y in cuts:
        bare_via(cell, x, row_y(row, y), "Metal1", "Metal2")


def unit_gate_head(cell, gate, row, tie=None):
    """Poly head under a unit gate, cut onto the VBL track; a dummy's is tied to its strips instead."""
    box(cell, "GatPoly", gate.left, gate.right, row_span(row, VBL_HEAD[0], VBL_HEAD[1] + 10))
    y = row_y(row, (VBL_PAD[0] + VBL_PAD[1]) // 2)
    contact(cell, gate.left + 280, y)
    contact(cell, gate.right - 280, y)
    if tie is None:
        box(cell, "Metal1", gate.left + 150, gate.right - 150, row_span(row, *VBL_PAD))
        bare_via(cell, gate.center().x, y, "Metal1", "Metal2")
    else:
        box(cell, "Metal1", tie[0].left, tie[1].right, row_span(row, *VBL_PAD))
        for strip in tie:
            box(cell, "Metal1", strip.left, strip.right, row_span(row, VBL_PAD[0], 0))


def unit_slot(cell, lib, row, column, dummy=False):
    """A unit and its switch; returns the unit drain strip and the switch gate centre."""
    unit_x, switch_x = slot_x(column)
    unit = cell.place(lib.device("nmos", **UNIT), unit_x, row_span(row, 0, 2000)[0])
    switch = cell.place(lib.device("nmos", **SWITCH), switch_x, row_span(row, SWITCH_Y, 2000)[0])
    order = 1 if column % 2 == 0 else -1
    unit_source, unit_drain = [b for _, b in unit["sd"]][::order]
    switch_source, switch_drain = [b for _, b in switch["sd"]][::order]
    switch_gate = switch["g"][0][1].center().x

    # cell node
    box(cell, "Metal1", min(unit_drain.right, switch_source.right), max(unit_drain.left, switch_source.left),
        row_span(row, SWITCH_Y, 2000))

    # source to VSS, switch drain to cas
    strip_cuts(cell, unit_source, row, VSS_CUTS)
    if dummy:
        strip_cuts(cell, unit_drain, row, VSS_CUTS)
        box(cell, "Metal1", switch_drain.left, switch_drain.right, row_span(row, VSS_CUTS[0], SWITCH_Y))
        strip_cuts(cell, switch_drain, row, VSS_CUTS)
    else:
        strip_cuts(cell, switch_drain, row, CAS_CUTS)

    unit_gate_head(cell, unit["g"][0][1], row, tie=(unit_source, unit_drain) if dummy else None)

    # switch gate head on the channel side
    box(cell, "GatPoly", switch_gate - 150, switch_gate + 150, row_span(row, SWITCH_HEAD[0] - 10, SWITCH_HEAD[1]))
    contact(cell, switch_gate, row_y(row, (SWITCH_PAD[0] + SWITCH_PAD[1]) // 2))
    box(cell, "Metal1", switch_gate - 80, switch_gate + 80, row_span(row, *SWITCH_PAD))
    if dummy:
        box(cell, "Metal1", switch_source.left, switch_source.right, row_span(row, 2000, SWITCH_PAD[1]))
        box(cell, "Metal1", min(switch_source.left, switch_gate - 80), max(switch_source.right, switch_gate + 80),
            row_span(row, *SWITCH_PAD))
    return unit_drain, switch_gate


def side_dummy(cell, lib, row, x):
    """Dummy unit at a row end, every terminal on the row's VSS track."""
    unit = cell.place(lib.device("nmos", **UNIT), x, row_span(row, 0, 2000)[0])
    strips = [b for _, b in unit["sd"]]
    for strip in strips:
        strip_cuts(cell, strip, row, VSS_CUTS)
    unit_gate_head(cell, unit["g"][0][1], row, tie=tuple(strips))


def unit_array(cell, lib):
    """Two rows of 16 slots, a dummy unit at each row end, and the row tracks."""
    columns = []
    for column in range(16):
        columns.append([unit_slot(cell, lib, row, column, dummy=(row, column) == DUMMY_SLOT) for row in (0, 1)])
    for row in (0, 1):
        for x in SIDE_DUMMIES:
            side_dummy(cell, lib, row, x)

    # row tracks, 0.7 um for the up to 0.32 mA of a row
    for row in (0, 1):
        box(cell, "Metal2", ARRAY_LEFT, ARRAY_RIGHT, row_span(row, *VBL_TRACK))
        box(cell, "Metal2", SIDE_DUMMIES[0], SIDE_DUMMIES[1] + UNIT_ACTIVE, row_span(row, *VSS_TRACK))
        box(cell, "Metal2", ARRAY_LEFT, ARRAY_RIGHT, row_span(row, *CAS_TRACK))
    return columns


def column_lines(cell, columns):
    """Drain and switch gate lines of each column across the channel, cut onto the bit's tracks."""
    for column, ((drain, gate_x), _) in enumerate(columns):
        bit = COLUMN_BITS[column]
        both_rows = DUMMY_SLOT != (1, column)
        d_y, c_y = track_y(f"d{bit}"), track_y(f"C{bit}")
        top = 2 * AXIS - 2000 if both_rows else d_y + 145
        box(cell, "Metal1", drain.left, drain.right, row_span(0, 2000, top))
        top = 2 * AXIS - SWITCH_PAD[0] if both_rows else c_y + 400   # M1.d area on the short one
        box(cell, "Metal1", gate_x - 80, gate_x + 80, row_span(0, SWITCH_PAD[0], top))
        for x, y in ((drain.center().x, d_y), (gate_x, c_y)):
            box(cell, "Metal1", x - 105, x + 105, row_span(0, y - 145, y + 145))
            bare_via(cell, x, row_y(0, y), "Metal1", "Metal2")

    # bit tracks carry gate charge and the 1 uA bleeds only
    for name in ("C0", "C1", "C2", "C3", "C4", "d0", "d1", "d2", "d3", "d4"):
        y = track_y(name)
        box(cell, "Metal2", ARRAY_LEFT, ARRAY_RIGHT, row_span(0, y - TRACK_WIDTH // 2, y + TRACK_WIDTH // 2))


def dummy_rows(cell, lib):
    """A dummy row under row 0 and over row 1, tied into a ptap row along each."""
    xs = [slot_x(column)[0] for column in range(16)] + list(SIDE_DUMMIES)
    for row in (0, 1):
        for x in xs:
            unit = cell.place(lib.device("nmos", **UNIT), x, row_span(row, *DUMMY_ROW)[0])
            strips = [b for _, b in unit["sd"]]
            gate = unit["g"][0][1]
            box(cell, "GatPoly", gate.left, gate.right, row_span(row, DUMMY_HEAD[0], DUMMY_ROW[0] - 170))
            y = row_y(row, (DUMMY_PAD[0] + DUMMY_PAD[1]) // 2)
            contact(cell, gate.left + 280, y)
            contact(cell, gate.right - 280, y)
            box(cell, "Metal1", strips[0].left, strips[1].right, row_span(row, *DUMMY_PAD))
            for strip in strips:
                box(cell, "Metal1", strip.left, strip.right, row_span(row, PTAP_ROW[1] - 200, DUMMY_ROW[0]))
        ptap = lib.device("ptap1", w=(WIDTH - 600) / 1000, l=(PTAP_ROW[1] - PTAP_ROW[0]) / 1000)
        cell.place(ptap, 300, row_span(row, *PTAP_ROW)[0])


# Risers, rails and ports

def cut_pair(cell, x, y):
    for dx in (-CUT_PITCH // 2, CUT_PITCH // 2):
        bare_via(cell, x + dx, y, "Metal2", "Metal3")


def bridge(cell, x, width, vss=False):
    """Metal2 under both rails, from a riser foot down to a port box or into the VSS rail."""
    bottom = 1900 if vss else PORT // 2
    cell.rect("Metal2", x - width // 2, bottom - 150, x + width // 2, RISER_FOOT + 150)
    for y in (bottom, RISER_FOOT):
        if vss:
            cut_pair(cell, x, y)
        else:
            bare_via(cell, x, y, "Metal2", "Metal3")


def risers(cell):
    """Metal3 over the array: VSS, cas, VBL, the bit lines, VDD and VCAS."""
    def riser(offset, width, y1, y2):
        x = CENTRE + offset
        cell.rect("Metal3", x - width // 2, y1, x + width // 2, y2)
        return x

    foot = RISER_FOOT - 145
    ptap_rows = [row_y(row, (PTAP_ROW[0] + PTAP_ROW[1]) // 2) for row in (0, 1)]

    # VSS: four 1 um risers at mirror positions, so the source drop along each row is symmetric
    for offset in RISER_VSS:
        for sign in (-1, 1):
            outer_left = (sign, offset) == (-1, RISER_VSS[1])
            x = riser(sign * offset, 1000, foot, BLEED_Y + 1100 if outer_left else ptap_rows[1] + 200)
            for row in (0, 1):
                for y in VSS_CUTS:
                    cut_pair(cell, x, row_y(row, y))
            for y in ptap_rows:
                via(cell, x, y, "Metal1", "Metal3", {"Metal1": (900, 260), "Metal2": (900, 400), "Metal3": None})
            bridge(cell, x, 1000, vss=True)

    # cas: two 0.8 um risers, 0.31 mA each at full code
    for sign in (-1, 1):
        x = riser(sign * RISER_CAS, 800, row_y(0, CAS_TRACK[0]), CAS_BAR[1])
        for row in (0, 1):
            for y in CAS_CUTS:
                cut_pair(cell, x, row_y(row, y))
        for y in (CAS_BAR[0] + 180, CAS_BAR[0] + 180 + CUT_PITCH):
            cut_pair(cell, x, y)

    # VBL, one riser on the centre line to both gate tracks
    x = riser(RISER_VBL, 300, foot, row_y(1, VBL_TRACK[0]) + 50)
    for row in (0, 1):
        bare_via(cell, x, row_y(row, (VBL_TRACK[0] + VBL_TRACK[1]) // 2), "Metal2", "Metal3")
    bridge(cell, x, 300)

    # code bits down to their ports, cell nodes up to the bleeds
    for bit, offset in enumerate(RISER_C):
        y = row_y(0, track_y(f"C{bit}"))
        x = riser(offset, 300, foot, y + 150)
        bare_via(cell, x, y, "Metal2", "Metal3")
        bridge(cell, x, 300)
    for bit, offset in enumerate(RISER_D):
        y = row_y(0, track_y(f"d{bit}"))
        x = riser(-offset, 300, y - 150, BLEED_Y + bit * BLEED_PITCH + 300)
        bare_via(cell, x, y, "Metal2", "Metal3")

    riser(-RISER_SUPPLY, 1800, VDD_RAIL[1] - 100, BLEED_Y + 4 * BLEED_PITCH + 500)
    x = riser(RISER_SUPPLY, 300, foot, NPN[1] - 935)
    bridge(cell, x, 300)


PORTS_BOTTOM = {"VBL": RISER_VBL, "C0": RISER_C[0], "C1": RISER_C[1], "C2": RISER_C[2],
                "C3": RISER_C[3], "C4": RISER_C[4], "VCAS": RISER_SUPPLY}


def rails_and_ports(cell):
    """VSS rail on the bottom edge, notched round each bottom port, and VDD above it."""
    ports = {}
    x = 0
    for centre in sorted(CENTRE + offset for offset in PORTS_BOTTOM.values()):
        left = centre - PORT // 2 - NOTCH
        cell.rect("Metal3", x, VSS_RAIL[0], left, VSS_RAIL[1])
        x = centre + PORT // 2 + NOTCH
        cell.rect("Metal3", left, PORT + NOTCH, x, VSS_RAIL[1])
    cell.rect("Metal3", x, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    cell.rect("Metal3", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    ports["VSS"] = ("Metal3", pya.Box(0, PORT + NOTCH, WIDTH, VSS_RAIL[1]))
    ports["VDD"] = ("Metal3", pya.Box(0, VDD_RAIL[0], WIDTH, VDD_RAIL[1]))
    for name, offset in PORTS_BOTTOM.items():
        x = CENTRE + offset
        ports[name] = ("Metal3", cell.rect("Metal3", x - PORT // 2, 0, x + PORT // 2, PORT))
    return ports


# Cascode and bleeds

def cascode(cell, lib):
    """xq1 under IOUT: emitter on the cas bar, base out to VCAS, collector up to the top edge."""
    x0, y0 = NPN
    q = cell.place(lib.npn13g2(), x0, y0)
    base, collector, emitter = q["b"][1], q["c"][1], q["e"][1]

    # cas bar and the spine into the emitter, 1.3 um for 0.62 mA
    cell.rect("Metal2", CAS_BLEED_X + 10400, CAS_BAR[0], x0 + RISER_CAS + 400, CAS_BAR[1])
    cell.rect("Metal2", emitter.left, CAS_BAR[1] - 10, x0 + 385, emitter.bottom + 150)

    # base stub along the base bar, clear of the spine
    y = base.center().y
    cell.rect("Metal2", x0 + 635, y - 100, x0 + RISER_SUPPLY + 150, y + 100)
    bare_via(cell, x0 + 780, y, "Metal1", "Metal2")
    via(cell, x0 + RISER_SUPPLY, y, "Metal2", "Metal3", {"Metal2": None, "Metal3": (300, 400)})

    # collector: 1.5 um Metal3 strap, 0.43 mA/um at 0.65 mA, the widest tail wire here
    y = collector.center().y
    cell.rect("Metal2", collector.left, collector.bottom + 5, collector.right, collector.top - 5)
    for dx in (-615, -205, 205, 615):
        bare_via(cell, x0 + dx, y, "Metal1", "Metal3")
    cell.rect("Metal3", x0 - 750, collector.bottom - 30, x0 + 750, HEIGHT)

    # the ring has no contacts: ptap1 on both sides, strapped into the top ptap row
    ptap_top = row_y(1, PTAP_ROW[0])
    for side in (-1, 1):
        tie = cell.place(lib.device("ptap1", w=0.78, l=6.0), x0 + side * NPN_TIES[0] - 390, NPN_TIES[1])
        metal = tie["m1"][1]
        cell.rect("Metal1", metal.left, ptap_top - 300, metal.right, metal.bottom + 10)
    return pya.Box(x0 - 750, HEIGHT - PORT, x0 + 750, HEIGHT)


def cas_bleed(cell, lib):
    """xbc: drain on the cas bar, source into the top ptap row, gate to the VDD riser."""
    m = cell.place(lib.device("nmos", **CAS_BLEED), CAS_BLEED_X, CAS_BLEED_Y)
    source, drain = [b for _, b in m["sd"]]
    cell.rect("Metal1", source.left, row_y(1, PTAP_ROW[0]) - 300, source.right, source.top)
    via(cell, drain.center().x, drain.center().y, "Metal1", "Metal2", {"Metal2": None})

    x = CAS_BLEED_X + 1000
    y = CAS_BLEED_Y + 600
    cell.rect("GatPoly", x - 150, CAS_BLEED_Y + 395, x + 150, CAS_BLEED_Y + 760)
    contact(cell, x, y)
    via(cell, x, y, "Metal1", "Metal2", {"Metal2": None})
    cell.rect("Metal2", CENTRE - RISER_SUPPLY - 200, y - 100, x + 145, y + 100)
    bare_via(cell, CENTRE - RISER_SUPPLY, y, "Metal2", "Metal3")


def cell_bleeds(cell, lib):
    """xb0..xb4 stacked in one lv N-well with its ntap1, sources under the VDD riser."""
    gate_x = BLEED_X + BLEED_GATE
    for bit in range(5):
        y0 = BLEED_Y + bit * BLEED_PITCH
        p = cell.place(lib.device("pmos", **BLEED), BLEED_X, y0)
        source, drain = [b for _, b in p["sd"]]
        via(cell, source.center().x, source.center().y, "Metal1", "Metal3", {"Metal3": None})

        # drain to the riser of its bit
        x = CENTRE - RISER_D[bit]
        y = drain.center().y
        via(cell, drain.center().x, y, "Metal1", "Metal2", {"Metal2": None})
        cell.rect("Metal2", min(x, drain.center().x) - 150, y - 120, max(x, drain.center().x) + 150, y + 120)
        via(cell, x, y, "Metal2", "Metal3", {"Metal2": None, "Metal3": (300, 400)})

        # gate head on the spine
        cell.rect("GatPoly", gate_x - 150, y0 + 395, gate_x + 150, y0 + 760)
        contact(cell, gate_x, y0 + 600)

    # gate spine, Metal1 over the stack, to the VSS riser above it
    cell.rect("Metal1", gate_x - 80, BLEED_Y + 470, gate_x + 80, BLEED_Y + 4 * BLEED_PITCH + 730)
    via(cell, gate_x, BLEED_Y + 900, "Metal1", "Metal3", {"Metal1": (210, 430), "Metal3": None})

    # well and tie
    tap = cell.place(lib.device("ntap1", w=1.0, l=4.6), BLEED_X - 1600, BLEED_Y)
    metal = tap["m1"][1]
    for y in range(BLEED_Y + 600, BLEED_Y + 4400, 900):
        via(cell, metal.center().x, y, "Metal1", "Metal3", {"Metal1": None, "Metal3": None})
    cell.rect("NWell", BLEED_X - 1840, BLEED_Y - 310, BLEED_X + 5740 + 310, BLEED_Y + 4 * BLEED_PITCH + 610)


def draw(lib, labels=False):
    cell = lib.cell("tap_dac")
    columns = unit_array(cell, lib)
    column_lines(cell, columns)
    dummy_rows(cell, lib)
    risers(cell)
    ports = rails_and_ports(cell)
    ports["IOUT"] = ("Metal3", cascode(cell, lib))
    cas_bleed(cell, lib)
    cell_bleeds(cell, lib)

    for name in ("C0", "C1", "C2", "C3", "C4", "IOUT", "VBL", "VCAS", "VDD", "VSS"):
        metal, port_box = ports[name]
        if labels:
            cell.label(name, metal, port_box)
        else:
            cell.port(name, metal, port_box)
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "tap_dac")
