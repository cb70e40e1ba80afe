# Run under `klayout -zz -r benches/one_pcell.py -rd out=PATH`; the kit is found from PDK_ROOT.
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db

from jamloom import kit
from jamloom.layout.draw import LIBRARY, kit_library


def main(out):
    # KLayout exits 0 on a SystemExit that carries a message, so the message goes to stderr and the code is a number.
    if not out:
        print("one_pcell: give the GDS file with -rd out=PATH", file=sys.stderr)
        sys.exit(1)

    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one_pcell")
    device = layout.create_cell(kit.PCELLS["sg13_hv_nmos"], LIBRARY, {"w": "2u", "l": "0.45u", "ng": 1})
    if device is None:
        print(f"one_pcell: the kit's {LIBRARY} library gave no {kit.PCELLS['sg13_hv_nmos']}", file=sys.stderr)
        sys.exit(1)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")


main(globals().get("out", ""))
