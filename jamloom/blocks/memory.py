from pathlib import Path

from jamloom import schematic
from jamloom.prims import row
from jamloom.prims.ring import guard_ring

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "schematics" / "am2.spice"

# PLACEMENT
# Device and the node it puts on the left, in row order; taps name their net.
PLACEMENT = [
    ("xstore", "in"),
    ("xreadn", "out"),
    ("xreadp", "pix"),
    ("xsource", "out"),
    ("ntap", "vdd"),
    ("well", None),
    ("xfollow", "out"),
    ("ntap", "out"),
]
CAPACITOR = "xhold"
PORTS_ON_TRACKS = ["in", "st", "rd", "rdb", "vbp", "pix", "vdd", "vss"]

# um
PLATE_LEFT = -0.3
PLATE_STRAP = 0.6
LANDING_GAP = 1.2


def slots(circuit):
    placed = []
    for name, left in PLACEMENT:
        if name == "well":
            placed.append(row.Break())
            continue
        if name in ("ntap", "ptap"):
            placed.append(row.Tap(name, left))
            continue
        device = circuit.device(name)
        drain, gate, source, bulk = device.nodes
        if left not in (drain, source):
            raise schematic.SchematicError(f"placement puts {left} left of {name}, whose channel joins {drain} and {source}")
        right = source if left == drain else drain
        placed.append(row.Finger(device.model, device.size("w"), device.size("l"), left, gate, right, name))
    _check_bulks(circuit, placed)
    return placed


def _check_bulks(circuit, placed):
    """Each n-well group must be tapped to the bulk of every PMOS in it, and every NMOS sits on vss."""
    group = []
    for slot in placed + [None]:
        kind = None if slot is None else (slot.well if isinstance(slot, row.Tap) else slot.kind)
        if kind == "p":
            group.append(slot)
            continue
        if group:
            taps = {item.net for item in group if isinstance(item, row.Tap)}
            bulks = {circuit.device(item.name).nodes[3] for item in group if isinstance(item, row.Finger)}
            if len(taps) != 1 or bulks - taps:
                raise schematic.SchematicError(f"n-well taps {sorted(taps)} do not match the PMOS bulks {sorted(bulks)}")
            group = []
        if isinstance(slot, row.Finger) and circuit.device(slot.name).nodes[3] != "vss":
            raise schematic.SchematicError(f"{slot.name} has its bulk off vss")


def draw(canvas, path=SCHEMATIC):
    circuit = schematic.read(path, "am2")
    terminals, wells = row.place(canvas, slots(circuit))
    top = max(top for _, _, top in terminals) + row.CHANNEL_CLEARANCE
    tracks, channel_top = row.channel(canvas, terminals, top, ports=PORTS_ON_TRACKS)
    width = row.track_width(canvas.rules)

    # CAPACITOR
    # The plate starts at the row's left edge and is centred on the devices and their channel.
    cap = circuit.device(CAPACITOR)
    made = canvas.kit_cell("cmim", {"w": f"{cap.size('w')}u", "l": f"{cap.size('l')}u"})
    plate = made.bbox("Metal5")
    middle = (channel_top + min(well[1] for well in wells)) / 2
    placed = canvas.put(made, PLATE_LEFT - plate[0], middle - (plate[1] + plate[3]) / 2)
    plate = placed.bbox("Metal5")

    # HOLD LANDING
    # The top plate comes down through TopVia1 onto a Metal5 island beside the bottom plate.
    hold = tracks["hold"]
    island = canvas.rules["topvia1_size"] / 2 + canvas.rules["topvia1_m5_enclosure"]
    landing = plate[2] + LANDING_GAP + island
    if landing + island > hold.right:
        hold.right = landing + island
        canvas.hwire("Metal2", hold.left, hold.right, hold.y, width)
    canvas.stack(landing, hold.y, 2, 5)
    canvas.top_via(landing, hold.y)
    strap = canvas.rules["tm1_width"] / 2
    canvas.box("TopMetal1", placed.bbox("TopMetal1")[2] - 2 * strap, hold.y - strap, landing, hold.y + strap)

    # RING
    ring = guard_ring(canvas, "ptap", "vss")
    vss = tracks["vss"]
    canvas.hwire("Metal2", vss.left, ring.bar_centre("right"), vss.y, width)
    canvas.via(1, ring.bar_centre("right"), vss.y, lower="y", upper="x")

    # BOTTOM PLATE TO RING
    for fraction in (0.15, 0.5, 0.85):
        x = plate[0] + fraction * (plate[2] - plate[0])
        canvas.stack(x, ring.bar_centre("top"), 1, 5)
        canvas.vwire("Metal5", x, plate[3] - 0.5, ring.bar_centre("top"), PLATE_STRAP)
    return circuit, ring


def build(path):
    from jamloom.layout.draw import Canvas

    canvas = Canvas.new("am2")
    draw(canvas)
    canvas.write(path)
