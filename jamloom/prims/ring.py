from dataclasses import dataclass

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
