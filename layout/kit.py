"""IHP SG13G2 access for the dfe layout: the kit's PCells and npn13G2 cell, vias, wires and labels."""
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("layout: PDK_ROOT is not set")
KLAYOUT_TECH = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "klayout"
PRIMITIVES = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
if not KLAYOUT_TECH.is_dir() or not PRIMITIVES.is_file():
    sys.exit(f"layout: the ihp-sg13g2 kit is not under {PDK_ROOT}")

# The PCell library reads KLAYOUT_PATH and its own python folders when it is imported
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT_TECH))

# It also writes each preprocessed module to the temporary folder under a fixed name, loads it and
# deletes it, so two layout runs at once (signoff builds faults side by side) break each other.
# Each run gets a temporary folder of its own.
PRIVATE_TEMP = tempfile.mkdtemp(prefix="vistap-layout-")
tempfile.tempdir = PRIVATE_TEMP
atexit.register(shutil.rmtree, PRIVATE_TEMP, ignore_errors=True)
sys.path.insert(0, str(KLAYOUT_TECH / "python"))
sys.path.insert(0, str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layer numbers
LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# smallest width and spacing of each metal, nm
MIN_WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200, "TopMetal1": 1640}
MIN_SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210, "TopMetal1": 1640}

DBU = 0.001


def nm(value_um):
    """Micrometres to database units (nm)."""
    return int(round(value_um / DBU))


class Layout:
    """One GDS library: the kit's devices are made once and shared by every block cell."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("layout: the kit's PCell library SG13_dev did not load")
        self._devices = {}
        self._npn = None

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYER[name], datatype)

    def device(self, name, **params):
        """A kit PCell as a static cell, one for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._devices:
            values = {k: (f"{v}u" if isinstance(v, float) else v) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                sys.exit(f"layout: the kit has no PCell {name}")
            self._devices[key] = cell
        return self._devices[key]

    def npn13g2(self):
        """The kit's own npn13G2 cell (Nx=1, we 0.07 um, le 0.9 um): its PCell draws a device that DRC refuses."""
        if self._npn is None:
            kit = pya.Layout()
            kit.read(str(PRIMITIVES))
            self._npn = self.layout.create_cell("npn13G2")
            self._npn.copy_tree(kit.cell("npn13G2"))
        return self._npn

    def cell(self, name):
        return Cell(self, self.layout.create_cell(name))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Placed:
    """A placed device or block: its terminals as boxes in the parent's coordinates."""

    def __init__(self, terminals, box):
        self.t = terminals  # name -> (metal, pya.Box) or a list of those
        self.box = box

    def __getitem__(self, name):
        return self.t[name]


def _device_terminals(layout, cell):
    """Terminals of a kit device cell in its own coordinates, found from its drawn shapes."""
    def shapes(layer, datatype=0):
        index = layout.layout.find_layer(layer, datatype)
        if index is None:
            return []
        boxes = {s.shape().bbox().transformed(s.trans()) for s in cell.begin_shapes_rec(index)
                 if not s.shape().is_text()}
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    name = cell.name.split("$")[0]
    if name == "npn13G2":
        metal1 = shapes(8)
        bars = sorted([b for b in metal1 if b.width() > 1500], key=lambda b: b.bottom)
        return {"b": ("Metal1", bars[0]), "c": ("Metal1", bars[-1]),
                "e": ("Metal2", shapes(10)[0])}
    if name in ("nmos", "pmos", "nmosHV", "pmosHV"):
        active = shapes(1)
        channel = max(active, key=lambda b: b.area())
        gates = [b for b in shapes(5) if b.overlaps(channel)]
        strips = [b for b in shapes(8) if b.overlaps(channel) or b.inside(channel)]
        return {"sd": [("Metal1", b) for b in strips], "g": [("GatPoly", b) for b in gates]}
    if name in ("rppd", "rhigh", "rsil"):
        ends = sorted(shapes(8, 2), key=lambda b: b.bottom)
        return {"a": ("Metal1", ends[0]), "b": ("Metal1", ends[-1])}
    if name == "cmim":
        return {"bottom": ("Metal5", shapes(67)[0]), "top": ("TopMetal1", shapes(126)[0])}
    if name in ("ptap1", "ntap1", "dantenna"):
        return {"m1": ("Metal1", max(shapes(8), key=lambda b: b.area()))}
    if name == "via_stack":
        return {}
    raise ValueError(f"layout: no terminal rule for the kit cell {name}")


def _transform(terminals, trans):
    out = {}
    for key, value in terminals.items():
        if isinstance(value, list):
            out[key] = [(metal, box.transformed(trans)) for metal, box in value]
        else:
            out[key] = (value[0], value[1].transformed(trans))
    return out


class Cell:
    """A block cell being drawn, in nm."""

    def __init__(self, lib, cell):
        self.lib = lib
        self.cell = cell
        self.ports = {}  # port name -> (metal, box), labelled

    @property
    def name(self):
        return self.cell.name

    # placement

    def place(self, device, x, y, rotate=0, mirror=False):
        """Place a kit device or another Cell at (x, y) nm; rotate in degrees (0, 90, 180, 270)."""
        trans = pya.Trans(rotate // 90, mirror, x, y)
        if isinstance(device, Cell):
            self.cell.insert(pya.CellInstArray(device.cell.cell_index(), trans))
            ports = _transform(device.ports, trans)
            return Placed(ports, device.cell.bbox().transformed(trans))
        self.cell.insert(pya.CellInstArray(device.cell_index(), trans))
        terminals = _transform(_device_terminals(self.lib, device), trans)
        return Placed(terminals, device.bbox().transformed(trans))

    # drawing

    def rect(self, layer, x1, y1, x2, y2, datatype=0):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.lib.layer(layer, datatype)).insert(box)
        return box

    def wire(self, layer, points, width):
        """A Manhattan wire through the points, its ends squared off half a width beyond them."""
        half = width // 2
        boxes = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"layout: wire segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
            boxes.append(self.rect(layer, min(x1, x2) - half, min(y1, y2) - half,
                                   max(x1, x2) + half, max(y1, y2) + half))
        return boxes

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via stack from metal bottom to metal top centred on (x, y), by the kit's via_stack PCell."""
        if METALS.index(top) <= METALS.index(bottom):
            raise ValueError(f"layout: via from {bottom} to {top}")
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top == "TopMetal1":
            params.update(vt1_columns=max(1, columns // 2), vt1_rows=max(1, rows // 2))
        stack = self.lib.device("via_stack", **params)
        self.cell.insert(pya.CellInstArray(stack.cell_index(), pya.Trans(x, y)))
        return stack.bbox().moved(x, y)

    def label(self, name, metal, box):
        """A port: a pin shape and a text on the metal, as the kit's LVS reads them."""
        self.rect(metal, box.left, box.bottom, box.right, box.top, datatype=2)
        text = pya.Text(name, box.center().x, box.center().y)
        self.cell.shapes(self.lib.layer(metal, 25)).insert(text)
        self.ports[name] = (metal, box)

    def name_net(self, name, metal, x, y):
        """A text alone on an inner net, which names it in the extraction (xsume/e1 becomes xsume_e1)."""
        self.cell.shapes(self.lib.layer(metal, 25)).insert(pya.Text(name, x, y))

    def port(self, name, metal, box):
        """A connection point of the block for the level above, not labelled."""
        self.ports[name] = (metal, box)


def standalone(draw, name):
    """Writes one sub-block alone with its ports labelled, to check it against its own schematic."""
    if len(sys.argv) != 2 or not sys.argv[1].endswith(".gds"):
        sys.exit(f"usage: layout/{name}.py OUT.gds")
    lib = Layout()
    draw(lib, labels=True)
    lib.write(sys.argv[1])
