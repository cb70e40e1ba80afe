import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jamloom import kit
from jamloom.layout.draw import LayoutError, read_top

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# CONNECTIVITY
# Conductors and the cuts that join them. Wells and the substrate are left out on purpose, so that a
# tap is never tied through the bulk.
CONDUCTORS = ("diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
              "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim")
JOINS = (
    ("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
    ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
    ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
    ("MIM", "Vmim"), ("Vmim", "TopMetal1"),
)

ENTRY_KEYS = {"rings", "planes", "matched"}
RING_KEYS = {"kind", "net"}
PLANE_KEYS = {"layer", "net", "under"}
PLANE_OPTIONAL = {"of"}


class CheckError(Exception):
    pass


# TABLE
@dataclass(frozen=True)
class Ring:
    kind: str
    net: str


@dataclass(frozen=True)
class Plane:
    layer: str
    net: str
    under: str
    of: str = ""


@dataclass(frozen=True)
class Entry:
    rings: tuple
    planes: tuple
    matched: tuple


def read_table(path):
    """Cell name -> Entry, from a layout table; any flaw in the file fails the whole table."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise CheckError(f"{path}: cannot read the table: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not a TOML table: {error}") from None
    if not data:
        raise CheckError(f"{path}: the table lists no cell")
    return {cell: _entry(f"{path}: [{cell}]", value) for cell, value in data.items()}


def _entry(where, value):
    if not isinstance(value, dict):
        raise CheckError(f"{where} is not a table")
    _keys(where, value, ENTRY_KEYS)
    rings = tuple(_ring(f"{where} rings[{index}]", ring) for index, ring in enumerate(_list(where, value, "rings")))
    planes = tuple(_plane(f"{where} planes[{index}]", plane) for index, plane in enumerate(_list(where, value, "planes")))
    matched = []
    for index, group in enumerate(_list(where, value, "matched")):
        if not isinstance(group, list) or not all(isinstance(net, str) and net for net in group):
            raise CheckError(f"{where} matched[{index}] is not a list of net names")
        matched.append(tuple(group))
    return Entry(rings, planes, tuple(matched))


def _keys(where, value, wanted, optional=frozenset()):
    missing, strangers = sorted(wanted - set(value)), sorted(set(value) - wanted - optional)
    if missing:
        raise CheckError(f"{where} has no {', '.join(missing)}")
    if strangers:
        raise CheckError(f"{where} holds {', '.join(strangers)}, which the checks do not know")


def _list(where, value, key):
    if not isinstance(value[key], list):
        raise CheckError(f"{where} {key} is not a list")
    return value[key]


def _name(where, value, key):
    if not isinstance(value[key], str) or not value[key]:
        raise CheckError(f"{where} {key} is not a name")
    return value[key]


def _ring(where, value):
    if not isinstance(value, dict):
        raise CheckError(f"{where} is not a table")
    _keys(where, value, RING_KEYS)
    kind = _name(where, value, "kind")
    if kind not in kit.TAPS:
        raise CheckError(f"{where} kind {kind!r} is not one of {', '.join(sorted(kit.TAPS))}")
    return Ring(kind, _name(where, value, "net"))


def _plane(where, value):
    if not isinstance(value, dict):
        raise CheckError(f"{where} is not a table")
    _keys(where, value, PLANE_KEYS, PLANE_OPTIONAL)
    layer, under = _name(where, value, "layer"), _name(where, value, "under")
    if layer not in METALS:
        raise CheckError(f"{where} layer {layer!r} is not one of {', '.join(METALS)}")
    if under not in kit.LAYERS:
        raise CheckError(f"{where} under {under!r} is not a layer of the kit table")
    of = _name(where, value, "of") if "of" in value else ""
    if of and under not in METALS:
        raise CheckError(f"{where} under {under!r} must be a metal when the plane covers the net {of}")
    return Plane(layer, _name(where, value, "net"), under, of)


# LAYOUT
class Cell:
    """The single top cell of a GDS file, flattened, with its nets and their labels."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.layout, self.top = read_top(self.path)
        except LayoutError as error:
            raise CheckError(str(error)) from None
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.top.flatten(-1, True)
        self._nets = None

    def region(self, name):
        index = self.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index)).merged()

    def devices(self):
        """Drawn gates and MIM plates."""
        return (self.gates() + self.region("MIM")).merged()

    def gates(self):
        return (self.region("GatPoly") & self.region("Activ")).merged()

    @property
    def nets(self):
        if self._nets is None:
            self._nets = Nets(self)
        return self._nets

    def um(self, value):
        return float(value) * self.dbu


class Nets:
    def __init__(self, cell):
        layout, top = cell.layout, cell.top
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for name in CONDUCTORS + ("Activ",):
            if name == "diffusion":
                continue
            index = layout.find_layer(*kit.LAYERS[name])
            layers[name] = self.extractor.make_layer(index, name) if index is not None else self.extractor.make_layer(name)
        layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
        self.extractor.register(layers["diffusion"], "diffusion")
        for name in CONDUCTORS:
            self.extractor.connect(layers[name])
        for lower, upper in JOINS:
            self.extractor.connect(layers[lower], layers[upper])
        self.extractor.extract_netlist()
        self.layers = layers
        self.circuit = self.extractor.netlist().circuit_by_name(top.name)
        self._shapes = {}

        # LABELS
        # Each text of a metal's text purpose names the net of the metal under it.
        self.labels = {}
        for metal in METALS:
            number, _ = kit.LAYERS[metal]
            index = layout.find_layer(number, kit.TEXT_PURPOSE)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                net = self.extractor.probe_net(layers[metal], shape.text.position())
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text.string)

    def each(self):
        return list(self.circuit.each_net()) if self.circuit is not None else []

    def shapes(self, net, name):
        key = (net.cluster_id, name)
        if key not in self._shapes:
            self._shapes[key] = self.extractor.shapes_of_net(net, self.layers[name], True).merged()
        return self._shapes[key]

    def touching(self, name, region):
        """Nets whose shapes on layer name touch or overlap region."""
        return [net for net in self.each() if not self.shapes(net, name).interacting(region).is_empty()]

    def overlapping(self, name, region):
        return [net for net in self.each() if not self.shapes(net, name).overlapping(region).is_empty()]

    def names(self, net):
        return self.labels.get(net.cluster_id, set())


# COMMAND LINE
def command(argv, module, description, check):
    """Runs check(cell, entry) on each GDS file; check returns (findings, pass text)."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=description)
    parser.add_argument("--table", required=True, help="layout table of the cells")
    parser.add_argument("gds", nargs="+", help="GDS file whose single top cell is checked")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    status = 0
    for path in arguments.gds:
        try:
            cell = Cell(path)
            if cell.name in table:
                findings, summary = check(cell, table[cell.name])
            else:
                findings, summary = [f"no entry in {arguments.table}"], ""
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for finding in findings:
            print(f"fail: {cell.name}: {finding}")
        if findings:
            status = 1
        else:
            print(f"pass: {cell.name}: {summary}")
    return status
