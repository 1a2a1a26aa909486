"""summer: the half-rate DFE summer of circuits/summer.sp."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Coordinates are nm in the cell's own frame. The main and DT pairs are mirror images
# about AXIS with the OUTP side on the left, the IIR pair and its cascodes about IIR_AXIS.

WIDTH = 59_000
HEIGHT = 54_000
PORT = 1_000                     # side of a signal port box

# supplies
VSS_RAIL = (1_600, 4_800)        # 3.2 um for the three tails, 2.6 mA
VCC_RAIL = (49_200, 52_600)      # 3.4 um for all the summer draws, 3.2 mA
SPINE = (11_700, 12_100)         # Metal1 VSS line for the resistor ends and dummies
RISER_TURN = 5_250               # bottom ports pass under the VSS rail on Metal2

# tail array
TAIL_X = 5_000
TAIL_Y = 5_600                   # Activ bottom
UNIT_PITCH = 1_760               # ng=2 units abut on their outer source strips
TIE_Y = 2_600                    # substrate tie under the VSS rail
GATE_BAR = (10_900, 11_300)
TAIL_BUS = {"e5": (6_000, 6_800), "em": (7_300, 8_900), "e6": (9_400, 10_200)}   # e5, e6 alike about em
BUS_END = 55_500
VBN_X = 4_000

# resistor row under the pairs
RES_Y = 12_800                   # body bottom of re1, re2 and the divider array
RE_GAP = 1_000
ABUT = 300                       # rppd bodies this close share their pSD, SalBlock and EXTBlock

# npn rows
AXIS = 35_000
IIR_AXIS = 51_000
HALF = 4_000                     # half the pitch of a pair
ROW1 = 20_200
ROW2 = 28_600
TIE_ROW = 24_100                 # ptap strip between the rows
SIDE = 2_200                     # base stub out to its via stack, inside the device's ring
NPN_BASE = -1_140                # bar centres in the kit cell
NPN_COLLECTOR = 1_130
NPN_EMITTER_BOTTOM = -785

# wires over the pairs
DTBP_LINE = 33_800
OUTP_BUS = (34_300, 35_300)
OUTN_BUS = (35_600, 36_600)
VCB_LINE = (37_450, 37_750)      # kept 0.85 um off the OUTN bus

# divider array
ARRAY_X = 1_200
ARRAY_PITCH = 800
PIECE = 20_010                   # nine in series: 180.09 um for 180.1

# level shift and loads
CAP_Y = 38_400                   # MIM origin of csp and csn
CSP_X = 20_200
RS_Y = 37_800
RSP_X = 16_600
RCB_X = 15_000
CCB_X, CCB_Y = 1_600, 35_000
LOAD_Y = 46_700
LOAD_W = 3_000
LANDING_Y = 48_060               # TopMetal1 landing of csp and csn, its Metal5 0.55 um off the plate


def mirror(x):
    return 2 * AXIS - x


def centre(terminal):
    b = terminal[1]
    return b.center().x, b.center().y


def vline(cell, layer, x, y1, y2, width):
    return cell.rect(layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))


def hline(cell, layer, y, x1, x2, width):
    return cell.rect(layer, min(x1, x2), y - width // 2, max(x1, x2), y + width // 2)


def stack(cell, x, y, bottom, top, columns=1, rows=1):
    """The kit's via stack. Where a stack from Metal1 only passes through Metal2, its Metal2
    pad is made taller to the minimum area (M2.d, 0.144 um2)."""
    cell.via(x, y, bottom, top, columns, rows)
    if bottom == "Metal1" and top != "Metal2":
        width = columns * 190 + (columns - 1) * 220 + 100
        height = max(rows * 190 + (rows - 1) * 220 + 10, -(-144_000 // width) // 10 * 10 + 10)
        cell.rect("Metal2", x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def supplies(cell):
    vss = cell.rect("Metal3", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    vcc = cell.rect("Metal3", 0, VCC_RAIL[0], WIDTH, VCC_RAIL[1])

    # spine, down to the rail at both ends
    cell.rect("Metal1", 300, SPINE[0], WIDTH - 300, SPINE[1])
    spine_y = (SPINE[0] + SPINE[1]) // 2
    for x in (700, WIDTH - 700):
        vline(cell, "Metal3", x, VSS_RAIL[1] - 100, spine_y + 100, 800)
        stack(cell, x, spine_y, "Metal1", "Metal3", columns=2)

    # strap up to the tie row between the npn rows
    strap_x = 26_600
    tie_y = TIE_ROW + 500
    vline(cell, "Metal3", strap_x, spine_y, tie_y, 600)
    stack(cell, strap_x, spine_y, "Metal1", "Metal3", columns=2)
    stack(cell, strap_x, tie_y, "Metal1", "Metal3", columns=2, rows=2)
    cell.rect("Metal1", strap_x - 300, TIE_ROW + 130, 28_000, TIE_ROW + 870)
    return vss, vcc


def tail(cell, lib):
    """xmm (m=14) and xmi5, xmi6 (m=6 each) as one row of ng=2 units on VBN.

    The order is common-centroid: each group's centroid is the row centre, and xmi5 and xmi6
    are mirror images of each other, so they also see the same neighbours. A dummy unit closes
    each end.
    """
    order = "D" + "5mm6m56m6mmm56mmm5m56m5mm6" + "D"
    net = {"m": "em", "5": "e5", "6": "e6"}
    for kind in net:
        spots = [i for i, k in enumerate(order) if k == kind]
        assert 2 * sum(spots) == len(spots) * (len(order) - 1), f"tail group {kind} is off centre"
    unit = lib.device("nmosHV", w=10.0, l=0.5, ng=2)

    # tie under the rail, every source strip down to it
    tie = cell.place(lib.device("ptap1", w=56.0, l=1.0), 1_500, TIE_Y)
    tie_top = tie["m1"][1].top
    gates = []
    for i, kind in enumerate(order):
        placed = cell.place(unit, TAIL_X + i * UNIT_PITCH, TAIL_Y)
        source_left, drain, source_right = (s[1] for s in placed["sd"])
        for strip in (source_left, source_right):
            cell.rect("Metal1", strip.left, tie_top - 100, strip.right, strip.bottom)
        if kind == "D":
            dummy_unit(cell, placed)
            continue
        gates += [g[1] for g in placed["g"]]

        # drain to its bus
        low, high = TAIL_BUS[net[kind]]
        rows = 3 if net[kind] == "em" else 2
        cell.via(drain.center().x, (low + high) // 2, "Metal1", "Metal2", rows=rows)

    # tie to the rail, clear of the port risers
    risers = (VBN_X, AXIS - HALF - SIDE, AXIS, AXIS + HALF + SIDE)
    for i in range(0, len(order) + 1, 2):
        x = TAIL_X + i * UNIT_PITCH + 150
        if all(abs(x - r) > 900 for r in risers):
            stack(cell, x, (TIE_Y + tie_top) // 2, "Metal1", "Metal3", rows=2)

    # gate bar over the finger ends
    for g in gates:
        cell.rect("GatPoly", g.left, g.top - 100, g.right, GATE_BAR[1])
        cx = g.center().x
        cell.rect("Cont", cx - 80, GATE_BAR[0] + 120, cx + 80, GATE_BAR[0] + 280)
    cell.rect("GatPoly", gates[0].left, GATE_BAR[0], gates[-1].right, GATE_BAR[1])
    cell.rect("Metal1", VBN_X - 250, GATE_BAR[0], gates[-1].right, GATE_BAR[1])

    # drain buses: 1.4 mA on em, 1.6 um of Metal2, the widest tail wire at 0.9 mA/um
    for low, high in TAIL_BUS.values():
        cell.rect("Metal2", TAIL_X, low, BUS_END, high)

    # VBN down the left end
    bar_y = (GATE_BAR[0] + GATE_BAR[1]) // 2
    cell.via(VBN_X, bar_y, "Metal1", "Metal2")
    vline(cell, "Metal2", VBN_X, bar_y + 100, PORT // 2, 500)


def dummy_unit(cell, placed):
    """Gates, drain and sources of an end unit on VSS, by a poly bar under the channel."""
    gate_left, gate_right = (g[1] for g in placed["g"])
    source_left, drain, source_right = (s[1] for s in placed["sd"])
    pad = (TAIL_Y - 900, TAIL_Y - 500)
    for g in (gate_left, gate_right):
        cell.rect("GatPoly", g.left, pad[1] - 100, g.right, g.bottom + 100)
        cx = g.center().x
        cell.rect("Cont", cx - 80, pad[0] + 120, cx + 80, pad[0] + 280)
    cell.rect("GatPoly", gate_left.left, pad[0], gate_right.right, pad[1])
    cell.rect("Metal1", source_left.left, pad[0], source_right.right, pad[1])
    cell.rect("Metal1", drain.left, pad[1] - 100, drain.right, drain.bottom)


def degeneration(cell, lib):
    """re2 and re1 mirrored about AXIS with a narrow dummy outside each; rei between the IIR emitters."""
    re = lib.device("rppd", w=8.0, l=2.8)
    re2 = cell.place(re, AXIS - RE_GAP // 2 - 8_000, RES_Y)
    re1 = cell.place(re, AXIS + RE_GAP // 2, RES_Y)

    # em strap over both lower heads, so the signal current between them stays off the bus;
    # a riser from the bus under each resistor, 1.4 mA at most on 1.4 um of Metal3
    low = re2["a"][1]
    cell.rect("Metal2", low.left, low.bottom - 120, re1["a"][1].right, low.top + 120)
    bus_y = sum(TAIL_BUS["em"]) // 2
    for r in (re2, re1):
        x, y = centre(r["a"])
        cell.via(x, y, "Metal1", "Metal2", columns=16)
        cell.via(x, bus_y, "Metal2", "Metal3", columns=3, rows=2)
        vline(cell, "Metal3", x, bus_y, y, 1_400)
        cell.via(x, y, "Metal2", "Metal3", columns=3)

    # upper heads to the emitters, 1.4 mA at most on 1.6 um
    for r, x in ((re2, AXIS - HALF), (re1, AXIS + HALF)):
        hx, hy = centre(r["b"])
        head = r["b"][1]
        cell.via(hx, hy, "Metal1", "Metal2", columns=16)
        cell.rect("Metal2", head.left, head.bottom - 50, head.right, head.top + 50)
        vline(cell, "Metal2", x, hy, ROW1 + NPN_EMITTER_BOTTOM + 300, 1_600)

    # dummies, both heads on the spine
    dummy = lib.device("rppd", w=1.0, l=2.8)
    left = cell.place(dummy, AXIS - RE_GAP // 2 - 8_000 - ABUT - 1_000, RES_Y)
    right = cell.place(dummy, AXIS + RE_GAP // 2 + 8_000 + ABUT, RES_Y)
    for d, line_x in ((left, 24_450), (right, 45_450)):
        a, b = d["a"][1], d["b"][1]
        cell.rect("Metal1", a.left, SPINE[0], a.right, a.bottom)
        vline(cell, "Metal1", line_x, SPINE[0], b.top, 300)
        cell.rect("Metal1", min(line_x, b.left), b.bottom, max(line_x, b.right), b.top)

    # rei, e5 on its left head and e6 on its right
    rei = cell.place(lib.device("rppd", w=1.0, l=2.05), IIR_AXIS + 1_025, 14_300, rotate=90)
    for head, x in ((rei["b"], IIR_AXIS - HALF), (rei["a"], IIR_AXIS + HALF)):
        hy = centre(head)[1]
        b = head[1]
        cell.rect("Metal1", min(x - 300, b.left), hy - 300, max(x + 300, b.right), hy + 300)
        cell.via(x, hy, "Metal1", "Metal2", columns=2, rows=2)

    # e5 and e6 from their buses: Metal3 over the em bus, Metal2 above
    turn = 13_800
    for x, bus in ((IIR_AXIS - HALF, "e5"), (IIR_AXIS + HALF, "e6")):
        low, high = TAIL_BUS[bus]
        cell.via(x, (low + high) // 2, "Metal2", "Metal3", columns=2, rows=2)
        vline(cell, "Metal3", x, (low + high) // 2, turn, 800)
        cell.via(x, turn, "Metal2", "Metal3", columns=2, rows=2)
        vline(cell, "Metal2", x, turn, ROW1 + NPN_EMITTER_BOTTOM + 300, 1_000)


def pairs(cell, lib):
    """Main pair in row 1 with the DT pair over it; the IIR pair with its cascodes over it."""
    spots = {
        "q2": (AXIS - HALF, ROW1), "q1": (AXIS + HALF, ROW1),
        "q3": (AXIS - HALF, ROW2), "q4": (AXIS + HALF, ROW2),
        "q5": (IIR_AXIS - HALF, ROW1), "q6": (IIR_AXIS + HALF, ROW1),
        "q7": (IIR_AXIS - HALF, ROW2), "q8": (IIR_AXIS + HALF, ROW2),
    }
    q = {name: cell.place(lib.npn13g2(), x, y) for name, (x, y) in spots.items()}

    # tie row between the rows; pSD bridges the rings and the tie
    left = AXIS - HALF - 3_350
    right = IIR_AXIS + HALF + 3_350
    cell.place(lib.device("ptap1", w=(right - left) / 1000, l=1.0), left, TIE_ROW)
    cell.rect("pSD", left, ROW1 + 3_700, right, ROW2 - 3_250)

    # base stubs, outward on both devices of a pair
    outward = {"q2": -1, "q1": 1, "q3": -1, "q4": 1, "q5": -1, "q6": 1, "q7": -1}
    stubs = {}
    for name, direction in outward.items():
        x, y = spots[name]
        bar = q[name]["b"][1]
        sx = x + direction * SIDE
        cell.rect("Metal1", min(sx - 145, bar.left), bar.bottom, max(sx + 145, bar.right), bar.top)
        stack(cell, sx, y + NPN_BASE, "Metal1", "Metal3")
        stubs[name] = (sx, y + NPN_BASE)

    # cascode bases joined
    b7, b8 = q["q7"]["b"][1], q["q8"]["b"][1]
    cell.rect("Metal1", b7.left, b7.bottom, b8.right, b8.top)

    # main pair collectors up into the DT pair collectors, 1.4 mA at most on 1.6 um
    for name in ("q2", "q1"):
        x, y = spots[name]
        stack(cell, x, y + NPN_COLLECTOR, "Metal1", "Metal3", columns=4)
        vline(cell, "Metal3", x, y + NPN_COLLECTOR, ROW2 + NPN_COLLECTOR, 1_600)
    for name in ("q3", "q4", "q7", "q8"):
        x, y = spots[name]
        stack(cell, x, y + NPN_COLLECTOR, "Metal1", "Metal3", columns=4)

    # DT emitters joined for ITAP
    e3, e4 = q["q3"]["e"][1], q["q4"]["e"][1]
    cell.rect("Metal2", e3.right - 200, ROW2 - 400, e4.left + 200, ROW2 + 400)
    cell.via(AXIS, ROW2, "Metal2", "Metal3", columns=2, rows=2)

    # IIR collectors straight up into the cascode emitters
    for name in ("q5", "q6"):
        x, y = spots[name]
        cell.via(x, y + NPN_COLLECTOR, "Metal1", "Metal2", columns=4)
        vline(cell, "Metal2", x, y + NPN_COLLECTOR, ROW2 + NPN_EMITTER_BOTTOM + 300, 1_000)
    return stubs


def divider_array(cell, lib):
    """rgp, rgn and rcg as nine straight 0.5 um pieces each, in series, in one row with a dummy
    at each end (we chose pieces over the PCell's serpentine so that rgp and rgn interdigitate).

    rgp and rgn go A B B A A B B A ..., so their centroids are a tenth of a pitch apart; rcg's
    pieces sit together on the left. Neighbouring pieces of one resistor are joined on Metal1,
    the others on Metal2 over the pieces between. The eight extra pairs of heads add about
    1.1 kohm (1.2% of 93.6 kohm), which lowers the DT base shift by 1.2% of itself, under 2 mV.
    """
    piece = lib.device("rppd", w=0.5, l=PIECE / 1000)
    chains = {
        "vcb": [9, 8, 7, 6, 5, 4, 3, 2, 1],
        "dtbp": [26, 25, 22, 21, 18, 17, 14, 13, 10],
        "dtbn": [27, 24, 23, 20, 19, 16, 15, 12, 11],
    }
    heads = {}
    for p in range(29):
        placed = cell.place(piece, ARRAY_X + p * ARRAY_PITCH, RES_Y)
        heads[p] = {"bottom": placed["a"][1], "top": placed["b"][1]}

    # series links, ends alternating from the tap at the top of the first piece; VSS at the last
    taps = {}
    for net, chain in chains.items():
        taps[net] = heads[chain[0]]["top"]
        end = "bottom"
        for p, n in zip(chain, chain[1:]):
            a, b = heads[p][end], heads[n][end]
            if abs(p - n) == 1:
                cell.rect("Metal1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
            else:
                for h in (a, b):
                    cell.via(h.center().x, h.center().y, "Metal1", "Metal2")
                hline(cell, "Metal2", a.center().y, a.center().x - 145, b.center().x + 145, 200)
            end = "top" if end == "bottom" else "bottom"
        last = heads[chain[-1]]["bottom"]
        cell.rect("Metal1", last.left, SPINE[0], last.right, last.bottom)

    # dummies, both heads on the spine
    for p, line_x in ((0, 750), (28, 24_450)):
        a, b = heads[p]["bottom"], heads[p]["top"]
        cell.rect("Metal1", a.left, SPINE[0], a.right, a.bottom)
        vline(cell, "Metal1", line_x, SPINE[0], b.top, 300)
        cell.rect("Metal1", min(line_x, b.left), b.bottom, max(line_x, b.right), b.top)
    return taps


def level_shift(cell, lib, taps, stubs):
    """csp, csn, rsp and rsn mirrored about AXIS over the DT pair, with the rg taps brought over;
    the cascode base divider (ccb, rcb, rcg) on the left. Each cap's plates come down to Metal3
    within its plate and a landing just above it."""
    cap = lib.device("cmim", w=8.2, l=8.2)
    rs = lib.device("rppd", w=0.5, l=11.65)
    csp = cell.place(cap, CSP_X, CAP_Y)
    csn = cell.place(cap, mirror(CSP_X) - 8_200, CAP_Y)
    rsp = cell.place(rs, RSP_X, RS_Y)
    rsn = cell.place(rs, mirror(RSP_X) - 500, RS_Y)

    landings = {}
    for side, capacitor, resistor, stub, inner in (("p", csp, rsp, stubs["q3"], 1),
                                                   ("n", csn, rsn, stubs["q4"], -1)):
        # bottom plate down at its inner lower corner
        plate = capacitor["bottom"][1]
        vx = plate.right - 600 if inner > 0 else plate.left + 600
        stack(cell, vx, CAP_Y, "Metal1", "Metal5", columns=2, rows=2)

        # rs lower head to it on Metal1, and on to the DT base stub on Metal3
        head = resistor["a"][1]
        cell.rect("Metal1", min(head.left, vx - 300), head.bottom, max(head.right, vx + 300), head.top)
        vline(cell, "Metal1", vx, head.center().y, CAP_Y, 600)
        sx, sy = stub
        cell.rect("Metal3", min(vx, sx) - 200, CAP_Y - 300, max(vx, sx) + 200, CAP_Y + 300)
        vline(cell, "Metal3", sx, sy, CAP_Y, 400)

        # top plate to a landing over the cap, rs upper head to it, and up to the port
        lx = (plate.left + plate.right) // 2
        landings[side] = lx
        top = capacitor["top"][1]
        cell.rect("TopMetal1", lx - 820, top.top - 400, lx + 820, LANDING_Y)
        cell.via(lx, LANDING_Y, "Metal2", "TopMetal1", columns=2, rows=2)
        hx, hy = centre(resistor["b"])
        cell.via(hx, hy, "Metal1", "Metal2")
        hline(cell, "Metal2", hy, hx, lx, 300)
        vline(cell, "Metal2", lx, LANDING_Y, HEIGHT - PORT // 2, 500)
        cell.via(lx, HEIGHT - PORT // 2, "Metal2", "Metal3", columns=2)

    # rg taps to the base stubs
    tap = taps["dtbp"]
    tx, ty = tap.center().x, tap.center().y
    cell.via(tx, ty, "Metal1", "Metal2")
    vline(cell, "Metal2", tx, ty, DTBP_LINE, 290)
    hline(cell, "Metal2", DTBP_LINE, tx - 145, stubs["q3"][0], 300)
    cell.via(stubs["q3"][0], DTBP_LINE, "Metal2", "Metal3")
    tap = taps["dtbn"]
    tx, ty = tap.center().x, tap.center().y
    cell.via(tx, ty, "Metal1", "Metal2")
    hline(cell, "Metal2", ty, tx - 145, stubs["q4"][0], 300)
    cell.via(stubs["q4"][0], ty, "Metal2", "Metal3")

    # cascode base line: rcg tap, ccb bottom plate, rcb, across to the cascode bases
    ccb = cell.place(lib.device("cmim", w=12.0, l=12.0), CCB_X, CCB_Y)
    rcb = cell.place(rs, RCB_X, RS_Y)
    tap = taps["vcb"]
    tx, ty = tap.center().x, tap.center().y
    vcb_y = (VCB_LINE[0] + VCB_LINE[1]) // 2
    cell.via(tx, ty, "Metal1", "Metal2")
    vline(cell, "Metal2", tx, ty, vcb_y, 290)
    cell.via(tx, vcb_y, "Metal2", "Metal5", columns=2, rows=2)
    cell.rect("Metal2", tx - 145, VCB_LINE[0], stubs["q7"][0] + 200, VCB_LINE[1])
    hx, hy = centre(rcb["a"])
    cell.via(hx, hy, "Metal1", "Metal2")
    vline(cell, "Metal2", hx, VCB_LINE[0], hy + 100, 300)
    cell.via(stubs["q7"][0], vcb_y, "Metal2", "Metal3")
    vline(cell, "Metal3", stubs["q7"][0], stubs["q7"][1], vcb_y, 400)

    # VCC ends: rcb upper head and the ccb top plate
    hx, hy = centre(rcb["b"])
    stack(cell, hx, hy, "Metal1", "Metal3")
    top = ccb["top"][1]
    lx = (top.left + top.right) // 2
    ly = ccb["bottom"][1].top + 860
    cell.rect("TopMetal1", lx - 820, top.top - 400, lx + 820, ly)
    cell.via(lx, ly, "Metal3", "TopMetal1", columns=2, rows=2)
    cell.rect("Metal3", lx - 350, ly, lx + 350, VCC_RAIL[0] + 200)
    return landings


def outputs(cell, lib):
    """rlp and rln side by side about AXIS with a dummy outside each, the output wires and the
    buses from the cascode collectors."""
    load = lib.device("rppd", w=LOAD_W / 1000, l=1.43)
    rlp = cell.place(load, AXIS - ABUT // 2 - LOAD_W, LOAD_Y)
    rln = cell.place(load, AXIS + ABUT // 2, LOAD_Y)
    left = cell.place(load, AXIS - ABUT // 2 - 2 * LOAD_W - ABUT, LOAD_Y)
    right = cell.place(load, AXIS + ABUT // 2 + LOAD_W + ABUT, LOAD_Y)

    # upper heads on one VCC strap, the dummies' heads on them
    for r in (rlp, rln):
        hx, hy = centre(r["b"])
        stack(cell, hx, hy, "Metal1", "Metal3", columns=6)
    cell.rect("Metal3", centre(rlp["b"])[0] - 1_200, rlp["b"][1].bottom - 100,
              centre(rln["b"])[0] + 1_200, VCC_RAIL[0] + 200)
    for d, r, sign in ((left, rlp, -1), (right, rln, 1)):
        a, b = d["a"][1], d["b"][1]
        outer = a.left - 300 if sign < 0 else a.right + 300
        cell.rect("Metal1", min(outer, a.left), a.bottom, max(outer, a.right), a.top)
        cell.rect("Metal1", min(outer, b.left), b.bottom, max(outer, b.right), b.top)
        vline(cell, "Metal1", outer, a.bottom, b.top, 300)
        load_head = r["b"][1]
        cell.rect("Metal1", min(b.right, load_head.left), b.bottom, max(b.left, load_head.right), b.top)

    for r, x, bus, cascode in ((rlp, AXIS - HALF, OUTP_BUS, IIR_AXIS - HALF),
                               (rln, AXIS + HALF, OUTN_BUS, IIR_AXIS + HALF)):
        # DT collector to the load: 1.6 mA on average, 3 mA at the extremes, on 2 um
        low = r["a"][1]
        vline(cell, "Metal3", x, ROW2 + NPN_COLLECTOR, low.top + 300, 2_000)
        vx, vy = centre(r["a"])
        stack(cell, vx, vy, "Metal1", "Metal3", columns=6)
        cell.rect("Metal3", min(x - 1_000, vx - 1_200), low.top - 2_000, max(x + 1_000, vx + 1_200), low.top)

        # on to the port, on Metal2 under the rail
        turn = low.top + 600
        cell.via(x, turn, "Metal2", "Metal3", columns=2, rows=2)
        vline(cell, "Metal3", x, low.top, turn + 300, 2_000)
        vline(cell, "Metal2", x, turn, HEIGHT - PORT // 2, 600)
        cell.via(x, HEIGHT - PORT // 2, "Metal2", "Metal3", columns=2)

        # bus from the cascode collector, 0.6 mA on average on 1 um
        by = (bus[0] + bus[1]) // 2
        cell.rect("Metal2", min(x, cascode) - 500, bus[0], max(x, cascode) + 500, bus[1])
        cell.via(x, by, "Metal2", "Metal3", columns=3, rows=2)
        cell.via(cascode, by, "Metal2", "Metal3", columns=2, rows=2)
        vline(cell, "Metal3", cascode, ROW2 + NPN_COLLECTOR, by, 1_000)


def ports(cell, stubs, landings, vss, vcc, labels):
    mark = cell.label if labels else cell.port

    # bottom edge
    def bottom(name, x, y_to, width):
        cell.via(x, PORT // 2, "Metal2", "Metal3", columns=2)
        vline(cell, "Metal2", x, PORT // 2, RISER_TURN, width)
        cell.via(x, RISER_TURN, "Metal2", "Metal3", columns=2)
        vline(cell, "Metal3", x, RISER_TURN, y_to, width)
        mark(name, "Metal3", cell.rect("Metal3", x - PORT // 2, 0, x + PORT // 2, PORT))

    bottom("INN", *stubs["q2"], 400)
    bottom("ITAP", AXIS, ROW2, 800)
    bottom("INP", *stubs["q1"], 400)
    cell.via(VBN_X, PORT // 2, "Metal2", "Metal3", columns=2)
    mark("VBN", "Metal3", cell.rect("Metal3", VBN_X - PORT // 2, 0, VBN_X + PORT // 2, PORT))

    # top edge: the wires come up on Metal2 under the VCC rail
    for name, x in (("DTP", landings["p"]), ("OUTP", AXIS - HALF), ("OUTN", AXIS + HALF), ("DTN", landings["n"])):
        mark(name, "Metal3", cell.rect("Metal3", x - PORT // 2, HEIGHT - PORT, x + PORT // 2, HEIGHT))

    # right edge
    x, y = stubs["q6"]
    hline(cell, "Metal3", y, x, WIDTH, 500)
    mark("IIRN", "Metal3", cell.rect("Metal3", WIDTH - PORT, y - PORT // 2, WIDTH, y + PORT // 2))
    x, y = stubs["q5"]
    entry = 15_500
    vline(cell, "Metal3", x, entry - 250, y, 500)
    hline(cell, "Metal3", entry, x - 250, WIDTH, 500)
    mark("IIRP", "Metal3", cell.rect("Metal3", WIDTH - PORT, entry - PORT // 2, WIDTH, entry + PORT // 2))

    mark("VSS", "Metal3", vss)
    mark("VCC", "Metal3", vcc)


def draw(lib, labels=False):
    cell = lib.cell("summer")
    vss, vcc = supplies(cell)
    tail(cell, lib)
    degeneration(cell, lib)
    stubs = pairs(cell, lib)
    taps = divider_array(cell, lib)
    landings = level_shift(cell, lib, taps, stubs)
    outputs(cell, lib)
    ports(cell, stubs, landings, vss, vcc, labels)
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "summer")
