from pathlib import Path

import klayout.db as db

from jamloom import schematic
from jamloom.layout.draw import PAD, snap
from jamloom.prims import row

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "schematics" / "am2.spice"

# PLACEMENT
# Device and the node it puts on the left, in row order; taps name their net.
# The lower row holds the store path, the upper row is mirrored over the channel and holds the read path.
LOWER = [
    ("ntap", "out"),
    ("xfollow", "out"),
    ("ptap", "vss"),
    ("xstore", "hold"),
]
UPPER = [
    ("xreadn", "out"),
    ("xreadp", "pix"),
    ("xsource", "out"),
    ("ntap", "vdd"),
]
CAPACITOR = "xhold"
SHIELD_NET = "vss"

# um
PTAP_SIZE = 0.45

# Gaps between active areas inside the rows, closer than the primitives' own; each keeps the Metal1 space
# between a via pad and a neighbouring riser, and the implant and well rules of its pair of neighbours.
SPACING = {"same": 0.45, "tap": 0.5}
LANDING_GAP = 1.2
PIN_PITCH = 0.42
DIRECT_RISE = 0.15


def slots(circuit, placement):
    placed = []
    for name, left in placement:
        if name in ("ntap", "ptap"):
            placed.append(row.Tap(name, left, PTAP_SIZE if name == "ptap" else 1.0))
            continue
        device = circuit.device(name)
        drain, gate, source, bulk = device.nodes
        if left not in (drain, source):
            raise schematic.SchematicError(f"placement puts {left} left of {name}, whose channel joins {drain} and {source}")
        right = source if left == drain else drain
        placed.append(row.Finger(device.model, device.size("w"), device.size("l"), left, gate, right, name))
    _check_bulks(circuit, placed)
    return placed


def every_slot(circuit):
    return slots(circuit, LOWER) + slots(circuit, UPPER)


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


# ROWS
def upper_row(canvas, placed):
    """The read row in a cell of its own, drawn with its terminals up; returns the cell, terminals and wells."""
    from jamloom.layout.draw import Canvas

    upper = Canvas(canvas.layout, canvas.layout.create_cell(f"{canvas.cell.name}_read"))
    terminals, wells = row.place(upper, placed, spacing=SPACING)
    return upper, terminals, wells


def plan(canvas, circuit, reach=()):
    """Both rows and the channel between them.

    Returns the tracks, the risers onto them, the terminals of ports that drop straight to the edge, the
    n-wells and the cell's left edge. reach holds (net, x) points of the lower group that a track must
    extend to without a riser there.
    """
    lower_terminals, lower_wells = row.place(canvas, slots(circuit, LOWER), spacing=SPACING)
    upper, upper_terminals, upper_wells = upper_row(canvas, slots(circuit, UPPER))
    rules = canvas.rules

    # The upper row starts where the lower one does.
    left = canvas.cell.dbbox().left
    shift = snap(left - upper.cell.dbbox().left)
    upper_terminals = [(net, x + shift, top) for net, x, top in upper_terminals]
    upper_wells = [(w[0] + shift, w[1], w[2] + shift, w[3]) for w in upper_wells]
    reached = [(net, left + x, 0.0) for net, x in reach]

    # DIRECT PORTS
    # A port with one terminal needs no track; it leaves on Metal3 from beside its terminal.
    uses = {}
    for net, _, _ in lower_terminals + upper_terminals + reached:
        uses[net] = uses.get(net, 0) + 1
    direct = {net for net in circuit.ports if uses.get(net) == 1}
    lower_routed = [terminal for terminal in lower_terminals if terminal[0] not in direct]
    upper_routed = [terminal for terminal in upper_terminals if terminal[0] not in direct]

    # CHANNEL
    # Via pads on neighbouring tracks face each other in Metal1, so the pitch keeps the Metal1 space between them.
    width = row.track_width(rules)
    pad = rules["via_size"] + 2 * rules["via_endcap"]
    pitch = max(width + rules["mx_space"], pad + rules["m1_space"])
    levels, count, spans = row.stacked_levels(lower_routed + reached, upper_routed)
    riser_pitch = (rules["m1_width"] + width) / 2 + rules["m1_space"]
    clash = row.riser_clash(lower_routed, upper_routed, levels, riser_pitch)
    if clash:
        raise schematic.SchematicError(f"the risers of {clash[0]} and {clash[1]} meet in the channel")
    bottom = max(top for _, _, top in lower_terminals) + row.CHANNEL_CLEARANCE
    tracks = row.tracks_at(spans, levels, bottom + pad / 2, pitch)
    channel_top = bottom + (count - 1) * pitch + pad

    # UPPER ROW IN PLACE
    # Mirrored about the x axis; a terminal's top in the row's own cell becomes its bottom here.
    reach = max(top for _, _, top in upper_terminals)
    base = channel_top + row.CHANNEL_CLEARANCE + reach
    canvas.cell.insert(db.DCellInstArray(upper.cell.cell_index(), db.DCplxTrans(1.0, 0.0, True, shift, base)))
    risers = [(net, x, top) for net, x, top in lower_routed]
    risers += [(net, x, base - top) for net, x, top in upper_routed]
    ends = [(net, x, top, 1) for net, x, top in lower_terminals if net in direct]
    ends += [(net, x, base - top, -1) for net, x, top in upper_terminals if net in direct]
    wells = lower_wells + [(w[0], base - w[3], w[2], base - w[1]) for w in upper_wells]
    return tracks, risers, ends, wells, left


def direct_pins(canvas, ends, edge, hold):
    """Ports with one terminal: a short Metal1 riser into the clearance beside the row, then Metal3 to the edge.

    A port of the upper row would cross the channel, so one whose column lies over the hold track first
    runs left in Metal2 above the channel, to a column clear of it.
    """
    rules = canvas.rules
    width = row.track_width(rules)
    length = snap(PAD * PAD / width + 0.005)
    columns = {}
    for net, x, end, sense in sorted(ends, key=lambda end: -end[1]):
        y = snap(end + sense * DIRECT_RISE)
        canvas.vwire("Metal1", x, end - sense * 0.1, y, rules["m1_width"])
        canvas.via(1, x, y, lower="y", upper="x")

        # Metal2 landing at its least area, kept out of the channel: along the row above the channel,
        # upward below it, where the lower row's gates leave room. A jog clears the hold shield, which
        # overhangs the track by one Metal3 space and keeps another from other nets.
        column = x
        clear = hold.left - 2 * rules["mx_space"] - width / 2
        if sense < 0 and clear - 0.005 < x < hold.right + width / 2:
            column = snap(clear - 0.005)
            while any(abs(column - other) < PIN_PITCH for other, _ in columns.values()):
                column = snap(column - rules["via_size"] / 2)
            canvas.hwire("Metal2", column - width / 2, x + width / 2, y, width)
        elif sense < 0:
            canvas.hwire("Metal2", x - length / 2, x + length / 2, y, width)
        else:
            canvas.vwire("Metal2", x, y - width / 2, y - width / 2 + length, width)
        canvas.via(2, column, y, lower="x", upper="y")
        canvas.vwire("Metal3", column, edge, y, width)
        canvas.label("Metal3", net, column, edge + 0.1)
        columns[net] = (column, y)
    return columns


def pins(canvas, ports, tracks, edge, blocked, taken, shield):
    """Each port on a track drops from it to the bottom edge on Metal3 and is labelled there.

    Columns keep one Metal3 pitch from each other and from the columns already taken, and more from the
    blocked ones, where a via stack passes through Metal3. A port on a track above the hold shield keeps
    clear of it, since the shield is vss in Metal3.
    """
    rules = canvas.rules
    width = row.track_width(rules)
    clearance = (PAD + width) / 2 + rules["mx_space"]

    columns = {}
    for net in sorted(tracks.keys() & set(ports), key=lambda name: (tracks[name].left, tracks[name].right)):
        track = tracks[net]
        x = snap(track.left + width)
        used = list(taken) + [column for column, _ in columns.values()]
        while (any(abs(x - other) < clearance for other in blocked)
               or any(abs(x - other) < PIN_PITCH for other in used)
               or crosses_shield(rules, shield, net, x, track.y)):
            x = snap(x + rules["via_size"] / 2)
        if x > track.right - width:
            # Lengthen the track to the right where its level is free there.
            beside = [other for other in tracks.values() if other.y == track.y and other.left > track.right]
            if any(other.left - rules["mx_space"] < x + width for other in beside):
                raise schematic.SchematicError(f"port {net} finds no free column on its track")
            canvas.hwire("Metal2", track.right - width, x + width, track.y, width)
            track.right = x + width
        columns[net] = (x, track.y)
        canvas.via(2, x, track.y, lower="x", upper="y")
        canvas.vwire("Metal3", x, edge, track.y, width)
        canvas.label("Metal3", net, x, edge + 0.1)
    return columns


def crosses_shield(rules, shield, net, column, top):
    """Whether a port's Metal3, from the bottom edge up to top, comes within a Metal3 space of the hold shield."""
    width = row.track_width(rules)
    reach = rules["mx_space"] + width / 2
    beside = shield[0] - reach < column < shield[2] + reach
    return net != SHIELD_NET and beside and top + reach > shield[1]


def draw(canvas, path=SCHEMATIC):
    circuit = schematic.read(path, "am2")

    # HOLD LANDING
    # The top plate comes down through TopVia1 onto a Metal5 island beside the bottom plate, so the
    # hold track must reach past the plate, which starts at the cell's left edge.
    cap = circuit.device(CAPACITOR)
    made = canvas.kit_cell("cmim", {"w": f"{cap.size('w')}u", "l": f"{cap.size('l')}u"})
    plate = made.bbox("Metal5")
    island = canvas.rules["topvia1_size"] / 2 + canvas.rules["topvia1_m5_enclosure"]
    offset = plate[2] - plate[0] + LANDING_GAP + island
    tracks, risers, ends, wells, left = plan(canvas, circuit, reach=[("hold", offset + island)])
    row.draw_tracks(canvas, tracks, risers)
    landing = snap(left + offset)
    edge = canvas.cell.dbbox().bottom

    # CAPACITOR
    # The plate sits over both rows, from the cell's left edge.
    middle = (edge + max(well[3] for well in wells)) / 2
    placed = canvas.put(made, left - plate[0], middle - (plate[1] + plate[3]) / 2)
    hold = tracks["hold"]
    canvas.stack(landing, hold.y, 2, 5)
    canvas.cell.shapes(canvas.layer("Metal2", 25)).insert(db.DText("hold", db.DTrans(hold.left + 0.1, hold.y)))
    canvas.top_via(landing, hold.y)
    strap = canvas.rules["tm1_width"] / 2
    canvas.box("TopMetal1", placed.bbox("TopMetal1")[2] - 2 * strap, hold.y - strap, landing, hold.y + strap)

    # HOLD SHIELD
    # Planes on vss in Metal3 and Metal4 over the hold track, so that no line of the PE's block wiring or
    # global lines passes over it. They stop short of the landing, where hold climbs through both, and the
    # Metal3 plane is part of the vss port's column; no other port's column may cross them.
    rules = canvas.rules
    width = row.track_width(rules)
    margin = rules["mx_space"]
    shield = (hold.left - margin, hold.y - width / 2 - margin, landing - PAD / 2 - margin, hold.y + width / 2 + margin)

    # PORTS
    # Every port of the subcircuit leaves the bottom edge on Metal3.
    stubs = direct_pins(canvas, ends, edge, hold)
    stubs |= pins(canvas, circuit.ports, tracks, edge, blocked=[landing], taken=[x for x, _ in stubs.values()],
                  shield=shield)
    columns = {net: x for net, (x, _) in stubs.items()}
    missing = set(circuit.ports) - set(columns)
    if missing:
        raise schematic.SchematicError(f"ports {', '.join(sorted(missing))} have no terminal in the rows")

    # SHIELD IN PLACE
    if not shield[0] < columns[SHIELD_NET] < shield[2]:
        raise schematic.SchematicError(f"the {SHIELD_NET} port does not pass under the hold shield")
    for net, (column, top) in stubs.items():
        if crosses_shield(rules, shield, net, column, top):
            raise schematic.SchematicError(f"the {net} port crosses the hold shield")
    for metal in ("Metal3", "Metal4"):
        canvas.box(metal, *shield)
    canvas.via(3, columns[SHIELD_NET], hold.y, lower="y", upper="x")

    # BOTTOM PLATE TO VSS
    # The shield ties the plate above it through a row of Via4 where both overlap.
    plate = placed.bbox("Metal5")
    reach = min(shield[2], plate[2]) - hold.left
    cuts = max(1, int((reach - 2 * margin) // (rules["via_size"] + rules["via_space"])))
    canvas.via_array(4, snap((hold.left + min(shield[2], plate[2])) / 2), hold.y, min(cuts, 3), 1)
    return circuit


def build(path):
    from jamloom.layout.draw import Canvas

    canvas = Canvas.new("am2")
    draw(canvas)
    canvas.write(path)
