from dataclasses import dataclass

from jamloom import kit

# spacing between the active areas of neighbours, um
SAME_KIND = 0.6
TAP_SPACE = 0.9
ACROSS_WELL = 1.3
WELL_TO_WELL = 1.9

CHANNEL_CLEARANCE = 0.45


@dataclass
class Finger:
    model: str
    w: float
    l: float
    left: str
    gate: str
    right: str
    name: str = ""

    @property
    def kind(self):
        return "p" if self.model.endswith("pmos") else "n"


@dataclass
class Tap:
    kind: str
    net: str
    size: float = 1.0

    @property
    def well(self):
        return "p" if self.kind == "ntap" else "n"


class Break:
    """Starts a new n-well, one well spacing away."""

    kind = "break"


@dataclass
class Track:
    net: str
    y: float
    left: float
    right: float


def _kind(slot):
    return slot.kind if isinstance(slot, Finger) else slot.well


def place(canvas, slots, x0=0.0, spacing=None):
    """Draws the slots left to right on one baseline; returns the terminals as (net, x, top) and the n-well boxes.

    spacing may replace the gaps between active areas, keyed same, tap and across.
    """
    gaps = {"same": SAME_KIND, "tap": TAP_SPACE, "across": ACROSS_WELL} | (spacing or {})
    terminals, wells, x, previous = [], [], x0, None
    drawn, placed, tapped = [], [], False
    for slot in slots:
        if isinstance(slot, Break):
            previous = "break"
            continue
        if previous == "break":
            x += WELL_TO_WELL
            previous = None
        kind = _kind(slot)
        if previous is not None:
            x += gaps["across"] if kind != previous else gaps["tap"] if isinstance(slot, Tap) or tapped else gaps["same"]
        tapped = isinstance(slot, Tap)
        draw = _finger if isinstance(slot, Finger) else _tap
        active, outline = draw(canvas, slot, x, terminals)
        drawn.append(slot)
        placed.append(outline)
        x = active[2]
        if kind == "p":
            if previous == "p":
                wells[-1] = [min(a, b) if i < 2 else max(a, b) for i, (a, b) in enumerate(zip(wells[-1], active))]
            else:
                wells.append(list(active))
        previous = kind
    margin = canvas.rules["nwell_enclosure_hv"]
    wells = [canvas.box("NWell", w[0] - margin, w[1] - margin, w[2] + margin, w[3] + margin) for w in wells]
    _implants(canvas, drawn, placed)
    return terminals, wells


def _implants(canvas, slots, placed):
    """One ThickGateOx over the row and one pSD over each run of PMOS, since the kit's spacings of both exceed ours."""
    fingers = [box for slot, box in zip(slots, placed) if isinstance(slot, Finger)]
    if fingers:
        canvas.box("ThickGateOx", min(b[0] for b in fingers), min(b[1] for b in fingers),
                   max(b[2] for b in fingers), max(b[3] for b in fingers))
    run, margin = [], canvas.rules["psd_active_enclosure"]
    for slot, box in list(zip(slots, placed)) + [(None, None)]:
        if isinstance(slot, Finger) and slot.kind == "p":
            run.append(box)
            continue
        if run:
            canvas.box("pSD", min(b[0] for b in run) - margin, min(b[1] for b in run) - margin,
                       max(b[2] for b in run) + margin, max(b[3] for b in run) + margin)
            run = []


def _finger(canvas, finger, x, terminals):
    made = canvas.kit_cell(kit.PCELLS[finger.model], {"w": f"{finger.w}u", "l": f"{finger.l}u", "ng": 1})
    placed = canvas.put(made, x - made.bbox("Activ")[0], 0.0)
    active = placed.bbox("Activ")
    strips = [box for box in placed.boxes("Metal1") if box[1] <= active[1] + 0.01]
    strips = sorted(strips, key=lambda box: box[0])
    poly = placed.bbox("GatPoly")
    centre = (poly[0] + poly[2]) / 2
    pad = canvas.contact_poly(centre, active[3], poly[2] - poly[0])
    gate, side = canvas.rules["tgo_gate_enclosure"], canvas.rules["tgo_active_enclosure"]
    outline = (active[0] - side, poly[1] - gate, active[2] + side, pad[3] + gate)
    left, right = strips[0], strips[-1]
    terminals.append((finger.left, (left[0] + left[2]) / 2, left[3]))
    terminals.append((finger.gate, centre, pad[3]))
    terminals.append((finger.right, (right[0] + right[2]) / 2, right[3]))
    return active, outline


def _tap(canvas, tap, x, terminals):
    size = f"{tap.size}u"
    made = canvas.kit_cell(kit.TAPS[tap.kind], {"w": size, "l": size})
    placed = canvas.put(made, x - made.bbox("Activ")[0], 0.0)
    metal = placed.bbox("Metal1")
    terminals.append((tap.net, (metal[0] + metal[2]) / 2, metal[3]))
    active = placed.bbox("Activ")
    return active, active


def track_width(rules):
    return rules["via_size"] + 2 * rules["via_enclosure"]


def pack(spans, gap=0.6):
    """Left-edge packing of net spans onto track rows; returns net -> row index and the number of rows."""
    rows, index_of = [], {}
    for net in sorted(spans, key=lambda name: spans[name]):
        low, high = spans[net]
        for index, end in enumerate(rows):
            if end + gap < low:
                rows[index] = high
                break
        else:
            index = len(rows)
            rows.append(high)
        index_of[net] = index
    return index_of, len(rows)


def spans_of(terminals, least=1.0):
    spans = {}
    for net, x, _ in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if high - low < least:
            middle = (low + high) / 2
            spans[net] = (middle - least / 2, middle + least / 2)
    return spans


def tracks_at(spans, levels, first, pitch):
    """A track for each net, on its level above the first track's centre line, a little past its span."""
    return {net: Track(net, first + levels[net] * pitch, low - 0.15, high + 0.15) for net, (low, high) in spans.items()}


def channel(canvas, terminals, bottom, ports=(), gap=0.6):
    """Left-edge channel routing: one Metal2 track segment per net, Metal1 risers from each terminal."""
    rules = canvas.rules
    width = track_width(rules)
    pitch = width + rules["mx_space"]
    spans = spans_of(terminals)
    for net in ports:
        if net not in spans:
            raise ValueError(f"port {net} has no terminal in the row")
    levels, count = pack(spans, gap)
    tracks = tracks_at(spans, levels, bottom + width / 2, pitch)
    for track in tracks.values():
        canvas.hwire("Metal2", track.left, track.right, track.y, width)
    for net, x, top in terminals:
        track = tracks[net]
        canvas.vwire("Metal1", x, top - 0.1, track.y, rules["m1_width"])
        canvas.via(1, x, track.y, lower="y", upper="x")
    for net in ports:
        track = tracks[net]
        canvas.label("Metal2", net, (track.left + track.right) / 2, track.y)
    return tracks, bottom + count * pitch


# TWO ROWS ON ONE CHANNEL
# The upper row is drawn in a cell of its own and placed mirrored, so its terminals face down into the channel.

def stacked_levels(lower, upper, gap=0.6):
    """Track rows for two facing rows: nets of the lower row alone first, shared nets next, the upper row's last.

    A riser of a net that only one row has then never shares height with one of another net from the
    other row. Two shared nets can still meet, which riser_clash reports.
    """
    spans = spans_of(lower + upper)
    lower_nets = {net for net, _, _ in lower}
    upper_nets = {net for net, _, _ in upper}
    groups = [lower_nets - upper_nets, lower_nets & upper_nets, upper_nets - lower_nets]
    levels, base = {}, 0
    for group in groups:
        packed, count = pack({net: spans[net] for net in group}, gap)
        levels |= {net: base + index for net, index in packed.items()}
        base += count
    return levels, base, spans


def riser_clash(lower, upper, levels, pitch):
    """A lower riser and an upper riser of different nets closer than pitch whose heights overlap, or None."""
    for net, x, _ in lower:
        for other, x_other, _ in upper:
            if other != net and abs(x - x_other) < pitch and levels[other] < levels[net]:
                return net, other
    return None


def draw_tracks(canvas, tracks, risers):
    """Metal2 tracks and the Metal1 risers onto them; each riser is (net, x, y at its terminal).

    A riser closer than a via pitch to the one before it on its net is joined in Metal1 to that chain's via.
    """
    rules = canvas.rules
    width = track_width(rules)
    pitch = rules["via_size"] + rules["via_space"] + 2 * rules["via_enclosure"]
    pad = rules["via_size"] + 2 * rules["via_endcap"]
    for track in tracks.values():
        canvas.hwire("Metal2", track.left, track.right, track.y, width)
    via, last = {}, {}
    for net, x, end in sorted(risers, key=lambda riser: (riser[0], riser[1])):
        track = tracks[net]
        reach = -0.1 if end < track.y else 0.1
        canvas.vwire("Metal1", x, end + reach, track.y, rules["m1_width"])
        if net in last and x - last[net] < pitch:
            canvas.box("Metal1", via[net], track.y - pad / 2, x + rules["m1_width"] / 2, track.y + pad / 2)
        else:
            canvas.via(1, x, track.y, lower="y", upper="x")
            via[net] = x
        last[net] = x
