import importlib
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from jamloom import kit

LIBRARY = "SG13_dev"

# side of a lone via landing, for the 0.144 um2 area rule of Metal2 to Metal5
PAD = 0.39


def kit_library():
    """The SG13_dev PCell library, registered from PDK_ROOT where KLayout's autorun has not done it."""
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library

    # The kit's autorun macro only extends sys.path and imports the library module; we do the same.
    python = kit.klayout_path() / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise kit.KitError(f"the kit under PDK_ROOT has no PCell library at {python / 'sg13g2_pycell_lib'}")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # The kit writes each preprocessed PCell module under a fixed name in the temporary folder and
    # deletes it after import, so two generators starting together remove each other's files.
    # Each import therefore gets a temporary folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="jamloom-pycells-") as private:
        tempfile.tempdir = private
        try:
            importlib.import_module("sg13g2_pycell_lib")
        finally:
            tempfile.tempdir = saved
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise kit.KitError(f"importing the kit's sg13g2_pycell_lib from PDK_ROOT registered no {LIBRARY} library")
    return library


class LayoutError(ValueError):
    pass


def read_top(path):
    """Layout of a GDS file and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS file: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: the file holds no cell")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(top.name for top in tops)}); one is needed")
    return layout, tops[0]


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 4)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.rules = kit.RULES

    @classmethod
    def new(cls, name):
        kit_library()
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        return cls(layout, layout.create_cell(name))

    @classmethod
    def read(cls, path, name):
        """A new top cell name holding the single top cell of a GDS file."""
        kit_library()
        layout, inner = read_top(path)
        if layout.cell(name) is not None:
            raise LayoutError(f"{path}: already holds a cell named {name}")

        # The inner cell is flattened by one level so that its port labels sit in the new top cell.
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
        cell.flatten(1, True)
        return cls(layout, cell)

    def layer(self, name, purpose=None):
        number, datatype = kit.LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    # SHAPES
    def box(self, name, x1, y1, x2, y2, purpose=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name, purpose)).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def square(self, name, x, y, size):
        return self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, name, x1, x2, y, width):
        return self.box(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        return self.box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    # VIAS
    def via(self, level, x, y, lower="x", upper="x"):
        """Via from Metal<level> to the metal above; each metal takes the wider enclosure along its own axis."""
        rules = self.rules
        cut = rules["via_size"]
        narrow, wide = cut + 2 * rules["via_enclosure"], cut + 2 * rules["via_endcap"]
        self.square(f"Via{level}", x, y, cut)
        for metal, along in ((f"Metal{level}", lower), (f"Metal{level + 1}", upper)):
            width, height = (wide, narrow) if along == "x" else (narrow, wide)
            self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via_array(self, level, x, y, columns, rows):
        """Cuts from Metal<level> to the metal above at the kit's pitch, centred on (x, y), under one pad of each metal."""
        rules = self.rules
        cut = rules["via_size"]
        pitch = cut + rules["via_space"]
        span_x, span_y = (columns - 1) * pitch + cut, (rows - 1) * pitch + cut
        left, bottom = x - span_x / 2, y - span_y / 2
        for column in range(columns):
            for index in range(rows):
                self.box(f"Via{level}", left + column * pitch, bottom + index * pitch,
                         left + column * pitch + cut, bottom + index * pitch + cut)
        endcap = rules["via_endcap"]
        for metal in (f"Metal{level}", f"Metal{level + 1}"):
            self.box(metal, left - endcap, bottom - endcap, left + span_x + endcap, bottom + span_y + endcap)

    def stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high>, with square pads between so that each metal meets its area rule."""
        for level in range(low, high):
            self.via(level, x, y)
        for level in range(low + 1, high):
            self.square(f"Metal{level}", x, y, PAD)

    def top_via(self, x, y):
        rules = self.rules
        cut = rules["topvia1_size"]
        self.square("TopVia1", x, y, cut)
        self.square("Metal5", x, y, cut + 2 * rules["topvia1_m5_enclosure"])
        self.square("TopMetal1", x, y, max(rules["tm1_width"], cut + 2 * rules["topvia1_tm1_enclosure"]))

    def contact_poly(self, x, y_edge, gate_length, up=True):
        """Gate contact above (or below) the active edge at y_edge; returns the Metal1 pad box."""
        rules = self.rules
        cut = rules["cont_size"]
        sign = 1 if up else -1
        near = y_edge + sign * rules["gate_endcap"]
        far = near + sign * (cut + rules["cont_poly_enclosure"])
        width = max(gate_length, cut + 2 * rules["cont_poly_enclosure"])
        self.box("GatPoly", x - width / 2, y_edge, x + width / 2, far)
        centre = near + sign * cut / 2
        self.square("Cont", x, centre, cut)
        endcap = rules["m1_cont_endcap"]
        return self.box("Metal1", x - cut / 2, centre - cut / 2 - endcap, x + cut / 2, centre + cut / 2 + endcap)

    # LABELS
    def label(self, metal, text, x, y, size=0.2):
        self.square(metal, x, y, size)
        self.box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2, purpose=kit.PIN_PURPOSE)
        self.cell.shapes(self.layer(metal, kit.TEXT_PURPOSE)).insert(db.DText(text, db.DTrans(x, y)))

    # KIT CELLS
    def kit_cell(self, name, params):
        cell = self.layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
        if cell is None:
            raise kit.KitError(f"the kit's {LIBRARY} library gave no cell {name}")
        return Placed(self.layout, cell, db.DCplxTrans())

    def put(self, placed, x=0.0, y=0.0, mirror=False):
        trans = db.DCplxTrans(1.0, 0.0, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(placed.cell.cell_index(), trans))
        return Placed(self.layout, placed.cell, trans)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Placed:
    """A kit cell in place, with the shapes of each layer in the parent's um."""

    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    def boxes(self, name):
        number, datatype = kit.LAYERS[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).transformed(self.trans) for polygon in region.each()]
        return sorted(((box.left, box.bottom, box.right, box.top) for box in boxes), key=lambda box: (box[0], box[1]))

    def bbox(self, name=None):
        boxes = self.boxes(name) if name else []
        if name is None:
            box = self.cell.dbbox().transformed(self.trans)
            return (box.left, box.bottom, box.right, box.top)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
