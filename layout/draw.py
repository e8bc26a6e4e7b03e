# Layout primitives

import os
import sys
import tempfile
from pathlib import Path

import gdstk

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}

# the metals bottom up, with the via above each
STACK = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, TOPVIA1), (TOPMETAL1, None)]
VIA = 0.19
PAD = 0.4
GRID = 0.005
RING = 0.6
GAP = 0.34


def snap(value):
    return round(value / GRID) * GRID


def centroid(order, letter):
    """Mean position along a row of the units of one device."""
    places = [index for index, unit in enumerate(order) if unit == letter]
    if not places:
        raise ValueError(f"no unit {letter} in {order!r}")
    return sum(places) / len(places)


def check_order(order, letters="AB"):
    """Refuse an order whose devices differ in unit count or do not share one centroid."""
    if set(order) - set(letters):
        raise ValueError(f"order {order!r} holds a unit outside {letters}")
    counts = {order.count(letter) for letter in letters}
    if len(counts) != 1:
        raise ValueError(f"order {order!r} has unequal devices")
    centres = {letter: centroid(order, letter) for letter in letters}
    if max(centres.values()) - min(centres.values()) > 1e-9:
        raise ValueError(f"order {order!r} is not common-centroid: {centres}")


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.devices = {}
        self.tracks = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def via_stack(self, x, y, bottom, top):
        """Vias from one metal up to another, with a pad on each metal between."""
        metals = [metal for metal, _ in STACK]
        low, high = metals.index(bottom), metals.index(top)
        for level in range(low, high):
            metal, via = STACK[level]
            if level > low:
                self.square(metal, x, y, 0.62 if via == TOPVIA1 else PAD)
            self.square(via, x, y, 0.42 if via == TOPVIA1 else VIA)

    def label(self, layer, text, x0, y0, x1, y1):
        pin = PIN[layer]
        self.rect(pin, x0, y0, x1, y1)
        self.top.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=pin[0], texttype=pin[1]))

    def pad(self, x, y):
        """Metal1 around a Via1 on a PCell strip, which is too narrow to enclose it."""
        self.rect(METAL1, x - 0.11, y - 0.15, x + 0.11, y + 0.15)

    def ring(self, box):
        """Substrate ring on vss around the box: the ring_h and ring_v ptap strips under a Metal1 frame."""
        left, bottom, right, top = box
        self.place("ring_h", left, top - RING)
        self.place("ring_h", left, bottom)
        self.place("ring_v", left, bottom + 1.0)
        self.place("ring_v", right - RING, bottom + 1.0)
        self.rect(METAL1, left + 0.1, top - 0.5, right - 0.1, top - 0.1)
        self.rect(METAL1, left + 0.1, bottom + 0.1, right - 0.1, bottom + 0.5)
        self.rect(METAL1, left + 0.1, bottom + 0.1, left + 0.5, top - 0.1)
        self.rect(METAL1, right - 0.5, bottom + 0.1, right - 0.1, top - 0.1)
        self.label(METAL1, "vss", left + 1.0, bottom + 0.1, left + 2.0, bottom + 0.5)

    def place(self, kind, x, y, rotation=0, x_reflection=False):
        self.top.add(gdstk.Reference(self.devices[kind], (snap(x), snap(y)),
                                     rotation=rotation, x_reflection=x_reflection))

    def on_track(self, name, x):
        self.tracks.setdefault(name, []).append(x)

    def use(self, cells):
        self.devices = cells
        for cell in cells.values():
            self.library.add(cell)

    def write(self, path):
        """Write the GDS and give the top cell's width and height in um."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(path)
        (left, bottom), (right, top) = self.top.bounding_box()
        return right - left, top - bottom


def origins(widths, gap=GAP, start=None):
    """Left edges of units side by side, centred on x = 0 unless a start is given."""
    total = sum(widths) + gap * (len(widths) - 1)
    x = -total / 2 if start is None else start
    edges = []
    for width in widths:
        edges.append(snap(x))
        x += width + gap
    return edges


def outline(cell):
    """Strip centres, finger centres, width and height of a MOS PCell."""
    def centres(layer):
        return sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                       for p in cell.polygons if (p.layer, p.datatype) == layer})

    (left, bottom), (right, top) = max(
        (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV),
        key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    return centres(METAL1), centres(GATPOLY), right - left, top - bottom


def ring_cells(box):
    """The ptap strips of a substrate ring around the box, for kit_cells."""
    left, bottom, right, top = box
    return {"ring_h": ("ptap1", {"w": f"{snap(right - left):.3f}u", "l": f"{RING}u"}),
            "ring_v": ("ptap1", {"w": f"{RING}u", "l": f"{snap(top - bottom - 2.0):.3f}u"})}


def kit_cells(specs, prefix):
    """Each device from the kit's PCell library, copied into a gdstk cell named with the prefix."""
    # Give the PCell library a temporary folder of its own. It preprocesses each of its
    # modules into a file of a fixed name there, and two drawings run at once (two fault
    # builds side by side) delete each other's files.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix=f"{prefix}_pcells_") as folder:
        tempfile.tempdir = folder
        try:
            return _kit_cells(specs, prefix)
        finally:
            tempfile.tempdir = saved


def _kit_cells(specs, prefix):
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name, (pcell, params) in specs.items():
        device = layout.create_cell(pcell, "SG13_dev", params)
        cell = gdstk.Cell(f"{prefix}_{name}")
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = device.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        cells[name] = cell
    return cells


def grid_centroid(table, letter):
    """Mean column and row of the units of one device in a table of equal rows."""
    places = [(column, row) for row, line in enumerate(table) for column, unit in enumerate(line) if unit == letter]
    if not places:
        raise ValueError(f"no unit {letter} in the table")
    return sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places)


def check_grid(table, counts, spare="."):
    """Refuse a table whose devices miss their unit counts or whose centroids are off the table's centre.

    Spare places may hold dummies anywhere; every other letter must be a key of counts."""
    widths = {len(line) for line in table}
    if not table or len(widths) != 1 or 0 in widths:
        raise ValueError("table rows are empty or of unequal length")
    found = set("".join(table)) - {spare}
    if found - set(counts):
        raise ValueError(f"table holds units {sorted(found - set(counts))} of no device")
    for letter, count in counts.items():
        placed = sum(line.count(letter) for line in table)
        if placed != count:
            raise ValueError(f"device {letter} has {placed} units, not {count}")
    centre = ((widths.pop() - 1) / 2, (len(table) - 1) / 2)
    for letter in counts:
        column, row = grid_centroid(table, letter)
        if abs(column - centre[0]) > 1e-9 or abs(row - centre[1]) > 1e-9:
            raise ValueError(f"device {letter} has its centroid at ({column:.3f}, {row:.3f}), not at {centre}")
