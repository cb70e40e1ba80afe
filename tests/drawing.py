import os
import subprocess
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


def build(folder, cell):
    """A block drawn the Makefile's way, by KLayout in batch mode, into folder."""
    out = Path(folder) / f"{cell}.gds"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "jamloom" / "layout" / "build.py"),
                           "-rd", f"cell={cell}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=environment(), cwd=folder, timeout=300)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    return out
