# Run under `klayout -zz -r jamloom/layout/build.py -rd cell=NAME -rd out=PATH`; the kit is found from PDK_ROOT.
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

BLOCKS = {"am2": "jamloom.blocks.memory"}


def main(cell, out):
    # Under klayout -zz a SystemExit with a message leaves with status 0, so an unknown cell says so and exits 1.
    if cell not in BLOCKS:
        print(f"unknown cell {cell!r}; the cells are {', '.join(sorted(BLOCKS))}", file=sys.stderr)
        sys.exit(1)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    importlib.import_module(BLOCKS[cell]).build(out)
    print(f"wrote {out}")


main(globals().get("cell", ""), globals().get("out", ""))
