import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]


def environment(**changes):
    """The package on the path and no KLAYOUT_PATH, so nothing but PDK_ROOT points at the kit."""
    env = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    return env | {"PYTHONPATH": str(ROOT)} | changes


def gates(path):
    """Top cell name, count of drawn gates and the kit cells placed in a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    names = {layout.cell(index).basic_name() for index in top.each_child_cell()}
    return top.name, (poly & active).merged().count(), names
