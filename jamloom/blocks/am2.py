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
    ("xenable", "bias"),
    ("ntap", "vdd"),
    ("well", None),
    ("xfollow", "out"),
    ("ntap", "out"),
]
CAPACITOR = "xhold"
PORTS_ON_TRACKS = ["in", "st", "rd", "rdb", "vbp", "pix", "vdd", "vss"]

# gap between the bottom plate and the hold node's landing, um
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
    tracks, channel_top = row.channel(canvas, terminals, top, ports=[])
    hold = tracks["hold"]

    # CAPACITOR
    cap = circuit.device(CAPACITOR)
    made = canvas.kit_cell("cmim", {"w": f"{cap.size('w')}u", "l": f"{cap.size('l')}u"})
    plate = made.bbox("Metal5")
    x0 = -0.3 - plate[0]
    y0 = (channel_top + min(w[1] for w in wells)) / 2 - (plate[1] + plate[3]) / 2
    placed = canvas.put(made, x0, y0)
    plate = placed.bbox("Metal5")
    landing = plate[2] + LANDING_GAP + 0.31
    if landing > hold.right:
        hold.right = landing + 0.3
        canvas.hwire("Metal2", hold.left, hold.right, hold.y, 0.21)
    canvas.stack(landing, hold.y, 2, 5)
    canvas.top_via(landing, hold.y)
    metal = placed.bbox("TopMetal1")
    strap = canvas.rules["tm1_width"] / 2
    canvas.box("TopMetal1", metal[2] - 1.0, hold.y - strap, landing, hold.y + strap)

    # RING
    ring = guard_ring(canvas, "ptap", "vss", around=None)
    vss = tracks["vss"]
    canvas.hwire("Metal2", vss.left, ring.bar_centre("right"), vss.y, 0.21)
    canvas.via(1, ring.bar_centre("right"), vss.y, lower="y", upper="x")
    ring_top = ring.bar_centre("top")
    for fraction in (0.15, 0.5, 0.85):
        x = plate[0] + fraction * (plate[2] - plate[0])
        canvas.stack(x, ring_top, 1, 5)
        canvas.vwire("Metal5", x, plate[3] - 0.5, ring_top, 0.6)
    for net in PORTS_ON_TRACKS:
        track = tracks[net]
        canvas.label("Metal2", net, (track.left + track.right) / 2, track.y)
    return circuit, ring


def build(path):
    from jamloom.layout.draw import Canvas

    canvas = Canvas.new("am2")
    draw(canvas)
    canvas.write(path)
