#!/usr/bin/env python3
"""dfe: both summers with their DT taps, the feedback multiplexer, the IIR driver, its tap and
the IIR filter, placed and wired by hand.

    .venv/bin/python layout/dfe.py build/layout/dfe.gds
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import fbmux  # noqa: E402
import iir_driver  # noqa: E402
import iir_filter  # noqa: E402
import summer  # noqa: E402
import tap_dac  # noqa: E402

# Floorplan, nm, origin at the lower left. The latches sit above the top edge, the CTLE on the
# left, and the logic's code lines and the bias come in from below.
#
#   summer even  |  fbmux        |  summer odd (mirrored)
#                |  iir_driver   |
#   DT tap_dac   |  iir_filter   |  DT tap_dac (mirrored)
#                |  IIR tap_dac  |
#   ---------- code, bias and supply buses ----------
#
# The summers are mirror images about the column centre, so both see the same IIR wire, and
# each DT tap_dac sits right under its summer's tail with its output on the same x as ITAP.

SUMMER_W, SUMMER_H = summer.WIDTH, summer.HEIGHT
DAC_W, DAC_H = 51_200, 31_600
MUX_W, MUX_H = fbmux.WIDTH, fbmux.HEIGHT
DRIVER_H = 15_100
FILTER_W, FILTER_H = iir_filter.WIDTH, 46_960

GAP = 14_000                       # channel between a summer and the middle column
COLUMN_X = SUMMER_W + GAP          # middle column, as wide as the filter
CENTRE = COLUMN_X + FILTER_W // 2
WIDTH = 2 * CENTRE

# buses along the bottom edge, Metal5: the bias lines lowest, the VDD strap between them and the
# code lines so that a code edge does not kick VBL, then the VSS and VCC straps
BUS_WIDTH = 1_000
BUS_Y = {"VBL": 1_500, "VCAS": 3_500, "VBN": 5_500,
         "DTC0": 10_500, "DTC1": 12_500, "DTC2": 14_500, "DTC3": 16_500, "DTC4": 18_500}
# supply straps: (centre, width). VSS and VCC carry 8.3 mA at code 31, at most 4.2 mA on each
# side of the middle, so 6 um holds them at 0.7 mA/um against the kit's 2 mA/um for Metal5.
STRAP = {"VDD": (8_000, 2_000), "VSS": (23_000, 6_000), "VCC": (29_800, 6_000)}

# rows of the middle column, bottom up
IIR_DAC_Y = 35_000
FILTER_Y = IIR_DAC_Y + DAC_H + 4_000
DRIVER_Y = FILTER_Y + FILTER_H + 4_000
MUX_Y = DRIVER_Y + DRIVER_H        # abuts: the fbmux outputs land on the driver inputs
TOP = MUX_Y + MUX_H
SUMMER_Y = TOP - SUMMER_H - 2_000  # keeps the IIR wires' entries clear of the driver's VCC rail
DT_DAC_Y = SUMMER_Y - 4_000 - DAC_H

# x of the blocks; fbmux and the driver are mirrored so that the driver's outputs fall on the
# filter's side of each input, and the IIR tap_dac is offset so its pins clear the filter's
IIR_DAC_X = 90_000
MUX_X = CENTRE - MUX_W // 2
DT_DAC_X = 35_000 - 25_600         # its output under the summer's ITAP

# left channel, mirrored on the right: supply straps and the IIR wires, Metal4. Each side's VSS
# and VCC strap carries half the block's 8.3 mA, 1.1 and 1.3 mA/um against the kit's 2 mA/um.
CHANNEL = {"VDD": (59_600, 61_400), "VSS": (61_900, 65_900), "VCC": (66_400, 69_600),
           "IIRN": (70_400, 71_200), "IIRP": (71_600, 72_400)}

# via arrays: a cut every 0.48 um keeps the wider spacing of arrays over 3 x 3 (V3.b1, V4.b1),
# and each cut carries at most 0.4 mA
CUT = 190
CUT_PITCH = 480
CUT_MARGIN = 100

# antenna ties on the code lines, just under each tap_dac's code pins
TIE_BELOW = 3_000

# inputs from the CTLE: Metal5 across both summers' lower half, clear of their capacitors
INPUT_Y = {"INP": SUMMER_Y + 9_000, "INN": SUMMER_Y + 11_000}

# the feedback wires on Metal3 between the driver and the filter, and the tail on Metal4
DRIVE_Y = DRIVER_Y - 2_000
TAIL_Y = DRIVER_Y - 2_600
VBN_JOG_Y = FILTER_Y - 2_000        # fbmux VBN joins the filter's, under the filter

SIGNAL = 800                        # width of a signal wire on Metal3 to Metal5


def mirror_x(x):
    return WIDTH - x


def centre_of(port):
    box = port[1]
    return box.center().x, box.center().y


def stack(cell, x, y, bottom, top, columns=2):
    """A via stack of two rows with pads of the minimum area on the metals it passes through."""
    cell.via(x, y, bottom, top, columns, 2)
    metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
    for metal in metals[1:-1]:
        cell.rect(metal, x - 400, y - 400, x + 400, y + 400)


def vertical(cell, layer, x, y1, y2, width=SIGNAL):
    return cell.rect(layer, x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)


def horizontal(cell, layer, y, x1, x2, width=SIGNAL):
    return cell.rect(layer, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2, y + width // 2)


def place_blocks(cell, lib):
    summer_cell = summer.draw(lib)
    dac_cell = tap_dac.draw(lib)
    mux_cell = fbmux.draw(lib)
    driver_cell = iir_driver.draw(lib)
    filter_cell = iir_filter.draw(lib)

    blocks = {
        "xsume": cell.place(summer_cell, 0, SUMMER_Y),
        "xsumo": cell.place(summer_cell, WIDTH, SUMMER_Y, rotate=180, mirror=True),
        "xdte": cell.place(dac_cell, DT_DAC_X, DT_DAC_Y),
        "xdto": cell.place(dac_cell, WIDTH - DT_DAC_X, DT_DAC_Y, rotate=180, mirror=True),
        "xfbmux": cell.place(mux_cell, MUX_X + MUX_W, MUX_Y, rotate=180, mirror=True),
        "xiird": cell.place(driver_cell, MUX_X + MUX_W, DRIVER_Y, rotate=180, mirror=True),
        "xiirf": cell.place(filter_cell, COLUMN_X, FILTER_Y),
        "xiirdac": cell.place(dac_cell, IIR_DAC_X, IIR_DAC_Y),
    }
    return blocks


def cuts(cell, via, box):
    """An array of via cuts filling box, at the pitch of a large array."""
    inner = box.enlarged(-CUT_MARGIN, -CUT_MARGIN)
    columns = max(1, (inner.width() - CUT) // CUT_PITCH + 1)
    rows = max(1, (inner.height() - CUT) // CUT_PITCH + 1)
    x0 = inner.center().x - ((columns - 1) * CUT_PITCH) // 2
    y0 = inner.center().y - ((rows - 1) * CUT_PITCH) // 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * CUT_PITCH, y0 + j * CUT_PITCH
            cell.rect(via, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)


def drop_to_bus(cell, port, net):
    """A port on a block's lower edge down to its bus on Metal4."""
    x, y = centre_of(port)
    stack(cell, x, y, "Metal3", "Metal4")
    vertical(cell, "Metal4", x, y, BUS_Y[net])
    stack(cell, x, BUS_Y[net], "Metal4", "Metal5")


def drop_to_edge(cell, port, net):
    """A port on a block's lower edge down to the block's own lower edge, labelled there."""
    x, y = centre_of(port)
    stack(cell, x, y, "Metal3", "Metal4")
    vertical(cell, "Metal4", x, y, SIGNAL // 2)
    cell.label(net, "Metal4", kit.pya.Box(x - SIGNAL // 2, 0, x + SIGNAL // 2, SIGNAL))


def antenna_tie(cell, lib, port):
    """An off NMOS under a code pin, its drain on the code line as the protection diode, its gate
    and source on a substrate tie. The switch gates on a code line are two 1 x 0.13 um fingers,
    and the line's Metal4 drops and Metal5 bus would be over 1000 times their area (Ant.b allows
    200 without a diode). The kit's dantenna stalled the lane bench's start runs in ngspice, and a
    drain is a diode that the kit's antenna deck counts as well."""
    x, y = centre_of(port)
    x0, y0 = x - 660, y - TIE_BELOW          # drain strip on the drop, active 1 um tall
    cell.place(lib.device("nmos", w=1.0, l=0.13, ng=1), x0, y0)
    stack(cell, x, y0 + 500, "Metal1", "Metal4", columns=1)

    # gate pad under the channel, joined to the source and a substrate tie
    cell.rect("GatPoly", x0 + 340, y0 - 700, x0 + 470, y0 - 180)
    cell.rect("GatPoly", x0 + 255, y0 - 1000, x0 + 555, y0 - 700)
    cell.rect("Cont", x0 + 325, y0 - 930, x0 + 485, y0 - 770)
    cell.rect("Metal1", x0 + 70, y0 - 200, x0 + 230, y0)
    cell.rect("Metal1", x0 + 70, y0 - 1000, x0 + 555, y0 - 200)
    cell.place(lib.device("ptap1", w=0.78, l=0.78), x0, y0 - 2_200)
    cell.rect("Metal1", x0 + 140, y0 - 1_560, x0 + 555, y0 - 1_000)


def buses(cell, lib, blocks):
    """Code and bias buses along the bottom, with the drops from every block."""
    for net, y in BUS_Y.items():
        box = horizontal(cell, "Metal5", y, 0, WIDTH - BUS_WIDTH, BUS_WIDTH)
        cell.label(net, "Metal5", kit.pya.Box(box.left, box.bottom, box.left + BUS_WIDTH, box.top))

    for dac in ("xdte", "xdto"):
        for bit in range(5):
            drop_to_bus(cell, blocks[dac][f"C{bit}"], f"DTC{bit}")
            antenna_tie(cell, lib, blocks[dac][f"C{bit}"])
    for dac in ("xdte", "xdto", "xiirdac"):
        drop_to_bus(cell, blocks[dac]["VBL"], "VBL")
        drop_to_bus(cell, blocks[dac]["VCAS"], "VCAS")
    for block in ("xsume", "xsumo", "xiirf"):
        drop_to_bus(cell, blocks[block]["VBN"], "VBN")

    for bit in range(5):
        drop_to_edge(cell, blocks["xiirdac"][f"C{bit}"], f"IIRC{bit}")
        antenna_tie(cell, lib, blocks["xiirdac"][f"C{bit}"])
    for bit in range(3):
        drop_to_edge(cell, blocks["xiirf"][f"T{bit}"], f"TAUC{bit}")

    # fbmux's bias comes down past the driver and the filter, and joins the filter's under it
    x, y = centre_of(blocks["xfbmux"]["VBN"])
    filter_x, filter_y = centre_of(blocks["xiirf"]["VBN"])
    stack(cell, x, y, "Metal3", "Metal4")
    vertical(cell, "Metal4", x, y, VBN_JOG_Y)
    stack(cell, x, VBN_JOG_Y, "Metal3", "Metal4")
    horizontal(cell, "Metal3", VBN_JOG_Y, x, filter_x)
    vertical(cell, "Metal3", filter_x, VBN_JOG_Y, filter_y)


def channel(net, side):
    left, right = CHANNEL[net]
    return (left, right) if side > 0 else (mirror_x(right), mirror_x(left))


def supplies(cell, blocks):
    """Straps in both channels, tied to every block's rails and to the bottom straps, with a pin
    at both ends of each bottom strap."""
    for net, (y, width) in STRAP.items():
        box = horizontal(cell, "Metal5", y, width // 2, WIDTH - width // 2, width)
        cell.label(net, "Metal5", kit.pya.Box(box.left, box.bottom, box.left + width, box.top))
        cell.label(net, "Metal5", kit.pya.Box(box.right - width, box.bottom, box.right, box.top))

    for side in (1, -1):
        for net, (y, width) in STRAP.items():
            left, right = channel(net, side)
            cell.rect("Metal4", left, y - width // 2, right, TOP)
            cuts(cell, "Via4", kit.pya.Box(left, y - width // 2, right, y + width // 2))

    # rails of every block out to the straps of its own side; the middle column to both
    for name, placed in blocks.items():
        sides = [-1] if name in ("xsumo", "xdto") else [1] if name in ("xsume", "xdte") else [1, -1]
        for net in ("VSS", "VCC", "VDD"):
            if net not in placed.t:
                continue
            rail = placed[net][1]
            for side in sides:
                left, right = channel(net, side)
                cell.rect("Metal3", min(left, rail.left), rail.bottom, max(right, rail.right), rail.top)
                cuts(cell, "Via3", kit.pya.Box(left, rail.bottom, right, rail.top))


def feedback(cell, blocks):
    """fbmux to the driver by abutment, the driver to the filter on Metal3, the tail on Metal4."""
    for driver_port, filter_port in (("OUTP", "INP"), ("OUTN", "INN")):
        x1, y1 = centre_of(blocks["xiird"][driver_port])
        x2, y2 = centre_of(blocks["xiirf"][filter_port])
        vertical(cell, "Metal3", x1, y1, DRIVE_Y)
        horizontal(cell, "Metal3", DRIVE_Y, x1, x2)
        vertical(cell, "Metal3", x2, DRIVE_Y, y2)

    x1, y1 = centre_of(blocks["xiird"]["ITAIL"])
    x2, y2 = centre_of(blocks["xiirdac"]["IOUT"])
    stack(cell, x1, y1, "Metal3", "Metal4")
    vertical(cell, "Metal4", x1, y1, TAIL_Y)
    horizontal(cell, "Metal4", TAIL_Y, x1, x2)
    vertical(cell, "Metal4", x2, TAIL_Y, y2)
    stack(cell, x2, y2, "Metal3", "Metal4")

    # DT tap outputs straight up into the summer tails
    for dac, block in (("xdte", "xsume"), ("xdto", "xsumo")):
        x1, y1 = centre_of(blocks[dac]["IOUT"])
        x2, y2 = centre_of(blocks[block]["ITAP"])
        vertical(cell, "Metal3", x2, y1, y2, 1_000)


def iir_wires(cell, blocks):
    """The filter's outputs through both channels to the summers' IIR pairs."""
    for side, block, suffix in ((1, "xsume", ""), (-1, "xsumo", "_R")):
        for net in ("IIRP", "IIRN"):
            source = blocks["xiirf"][net.replace("IIR", "OUT") + suffix]
            target = blocks[block][net]
            left, right = CHANNEL[net]
            x = (left + right) // 2 if side > 0 else mirror_x((left + right) // 2)
            x1, y1 = centre_of(source)
            x2, y2 = centre_of(target)
            horizontal(cell, "Metal3", y1, x1, x)
            stack(cell, x, y1, "Metal3", "Metal4")
            vertical(cell, "Metal4", x, y1, y2)
            stack(cell, x, y2, "Metal3", "Metal4")
            horizontal(cell, "Metal3", y2, x, x2)


def inputs(cell, blocks):
    """The CTLE output from the left edge across both summers."""
    for net, y in INPUT_Y.items():
        box = horizontal(cell, "Metal5", y, 0, WIDTH - BUS_WIDTH, BUS_WIDTH)
        cell.label(net, "Metal5", kit.pya.Box(box.left, box.bottom, box.left + BUS_WIDTH, box.top))
        for block in ("xsume", "xsumo"):
            x, port_y = centre_of(blocks[block][net])
            stack(cell, x, port_y, "Metal3", "Metal4")
            vertical(cell, "Metal4", x, port_y, y)
            stack(cell, x, y, "Metal4", "Metal5")


def pins(cell, blocks):
    """Ports towards the latches and the clock, on the blocks' own top-edge pins."""
    names = {
        ("xsume", "OUTP"): "SEP", ("xsume", "OUTN"): "SEN",
        ("xsumo", "OUTP"): "SOP", ("xsumo", "OUTN"): "SON",
        ("xsume", "DTP"): "ROP", ("xsume", "DTN"): "RON",
        ("xsumo", "DTP"): "REP", ("xsumo", "DTN"): "REN",
        ("xfbmux", "AP"): "DEP", ("xfbmux", "AN"): "DEN",
        ("xfbmux", "BP"): "DOP", ("xfbmux", "BN"): "DON",
        ("xfbmux", "SELP"): "CKP", ("xfbmux", "SELN"): "CKN",
    }
    for (block, port), net in names.items():
        metal, box = blocks[block][port]
        cell.label(net, metal, box)


# nets inside the block that the benches name, each on a pin of a block that it touches
NET_NAMES = {
    "fbp": ("xfbmux", "YP"), "fbn": ("xfbmux", "YN"),
    "drvp": ("xiird", "OUTP"), "drvn": ("xiird", "OUTN"),
    "itaili": ("xiird", "ITAIL"), "itape": ("xdte", "IOUT"), "itapo": ("xdto", "IOUT"),
    "iirp": ("xiirf", "OUTP"), "iirn": ("xiirf", "OUTN"),
}


def net_names(cell, blocks):
    for net, (block, port) in NET_NAMES.items():
        metal, box = blocks[block][port]
        cell.name_net(net, metal, box.center().x, box.center().y)

    # the filter nodes, on their Metal3 line under the top capacitor row (the N half mirrored)
    x = iir_filter.CAPS["c2"][4] - 500
    cell.name_net("xiirf/fp", "Metal3", COLUMN_X + x, FILTER_Y + iir_filter.FP_Y)
    cell.name_net("xiirf/fn", "Metal3", COLUMN_X + 2 * iir_filter.CENTRE - x, FILTER_Y + iir_filter.FP_Y)


def draw(lib):
    cell = lib.cell("dfe")
    blocks = place_blocks(cell, lib)
    buses(cell, lib, blocks)
    supplies(cell, blocks)
    feedback(cell, blocks)
    iir_wires(cell, blocks)
    inputs(cell, blocks)
    pins(cell, blocks)
    net_names(cell, blocks)
    return cell


def main():
    if len(sys.argv) != 2 or not sys.argv[1].endswith(".gds"):
        sys.exit("usage: layout/dfe.py OUT.gds")
    lib = kit.Layout()
    draw(lib)
    lib.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
