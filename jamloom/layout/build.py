# Run under `klayout -zz -r jamloom/layout/build.py -rd cell=NAME -rd out=PATH`, with KLAYOUT_PATH on the kit.
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

BLOCKS = {"am2": "jamloom.blocks.am2"}


def main(cell, out):
    if cell not in BLOCKS:
        raise SystemExit(f"unknown cell {cell!r}; the cells are {', '.join(sorted(BLOCKS))}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    importlib.import_module(BLOCKS[cell]).build(out)
    print(f"wrote {out}")


main(globals().get("cell", ""), globals().get("out", ""))
