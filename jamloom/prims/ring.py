from dataclasses import dataclass
from pathlib import Path

from jamloom import kit

WIDTH = 0.78
MARGIN = 0.6


class RingError(ValueError):
    pass


@dataclass
class Ring:
    kind: str
    net: str
    outer: tuple
    inner: tuple
    width: float

    def bar_centre(self, side):
        left, bottom, right, top = self.outer
        half = self.width / 2
        return {"left": left + half, "right": right - half, "bottom": bottom + half, "top": top - half}[side]


def check_kind(kind):
    if kind not in kit.TAPS:
        raise RingError(f"ring kind {kind!r} is not one of {', '.join(sorted(kit.TAPS))}")


def guard_ring(cell, kind, net=None, around=None, margin=MARGIN, width=WIDTH):
    """Tap ring around what the canvas holds so far (or around a box), drawn from the kit's tap cells."""
    check_kind(kind)
    net = net or ("vss" if kind == "ptap" else "vdd")
    if around is None:
        box = cell.cell.dbbox()
        if box.empty():
            raise RingError(f"cell {cell.cell.name} holds nothing to ring")
        around = (box.left, box.bottom, box.right, box.top)
    inner = (around[0] - margin, around[1] - margin, around[2] + margin, around[3] + margin)
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    span_x, span_y = outer[2] - outer[0], outer[3] - outer[1]

    # BARS
    bars = [
        (outer[0], outer[1], span_x, width),
        (outer[0], inner[3], span_x, width),
        (outer[0], inner[1], width, inner[3] - inner[1]),
        (inner[2], inner[1], width, inner[3] - inner[1]),
    ]
    for x, y, w, l in bars:
        made = cell.kit_cell(kit.TAPS[kind], {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
        active = made.bbox("Activ")
        cell.put(made, x - active[0], y - active[1])

    # CORNERS
    # The tap cells keep their Metal1 inside their ends, so the bars would meet in diffusion only.
    inset = 0.14
    for x1, x2 in ((outer[0], inner[0]), (inner[2], outer[2])):
        cell.box("Metal1", x1 + inset, outer[1] + inset, x2 - inset, outer[3] - inset)
    return Ring(kind, net, outer, inner, width)


def tie(cell, ring, layer="Metal2"):
    """Join the ring to the cell's own track of the ring's net, on whichever side the track reaches freely.

    Returns the side used, or None where the cell labels no track of the net, so that the ring's own label
    makes the net a port. A labelled track that other wiring blocks both ways is an error, since the two
    pieces of one net would then meet only through the substrate.
    """
    import klayout.db as db

    from jamloom.prims.row import track_width

    layout = cell.layout
    number, datatype = kit.LAYERS[layer]
    metal = db.Region(cell.cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    texts = db.Texts(cell.cell.begin_shapes_rec(layout.layer(number, kit.TEXT_PURPOSE)))
    width = track_width(cell.rules)
    for text in texts.each():
        if text.string != ring.net:
            continue
        point = text.position()
        track = next((polygon for polygon in metal.each() if polygon.inside(point)), None)
        if track is None:
            continue
        others = metal - db.Region(track)
        box = track.bbox().to_dtype(layout.dbu)
        y = point.to_dtype(layout.dbu).y
        for side, start in (("right", box.right), ("left", box.left)):
            end = ring.bar_centre(side)
            strip = db.DBox(min(start, end), y - width / 2, max(start, end), y + width / 2)
            reach = db.Region(strip.to_itype(layout.dbu)).sized(int(cell.rules["mx_space"] / layout.dbu))
            if (reach & others).is_empty():
                cell.hwire(layer, start, end, y, width)
                cell.via(1, end, y, lower="y", upper="x")
                return side
        raise RingError(f"the {ring.net} track of {cell.cell.name} cannot reach the ring on either side")
    return None


def ring_canvas(path, kind, net=None, name=None):
    """A canvas whose new top cell holds the single top cell of a GDS file inside a tap ring tied to its net."""
    from jamloom.layout.draw import Canvas

    check_kind(kind)
    path = Path(path)
    canvas = Canvas.read(path, name or f"{path.stem}_ring")
    ring = guard_ring(canvas, kind, net)
    tie(canvas, ring)
    canvas.label("Metal1", ring.net, (ring.outer[0] + ring.outer[2]) / 2, ring.bar_centre("bottom"))
    return canvas, ring
