from jamloom import kit
from jamloom.prims.pair import PrimitiveError, check_size
from jamloom.prims.ring import guard_ring

CAPACITORS = tuple(model for model in kit.PCELLS if model.startswith("cap_"))
HALVES = ("a", "b")

# um
SIDE = 5.0
# MIM to MIM, so that the units' TopMetal1 keeps its 1.64 um spacing
UNIT_GAP = 2.0
STRAP = 1.64
SHIELD_VIAS = 0.8


def pattern(units, centroid=True):
    """Half of every unit in placement order: ABBA repeated for a centroid array, AA..BB otherwise."""
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise PrimitiveError(f"units = {units!r}: the array needs an even number of units, at least 2, for two halves")
    if not centroid:
        return "A" * (units // 2) + "B" * (units // 2)
    if units % 4:
        raise PrimitiveError(
            f"units = {units}: two halves on one common centroid need a multiple of 4 units (ABBA, ABBAABBA, ...)")
    return "ABBA" * (units // 4)


def check(dev, units, centroid, w, l):
    check_size(dev, w, l, devices=CAPACITORS)
    return pattern(units, centroid)


def caparray(dev, units, centroid=True, shield=True, w=SIDE, l=SIDE, canvas=None, out=None, name="caparray"):
    """Units of dev in one row, halves a and b on their top plates, the bottom plates joined as c."""
    text = check(dev, units, centroid, w, l)
    from jamloom.layout.draw import Canvas

    canvas = canvas or Canvas.new(name)
    rules = canvas.rules

    # UNITS
    pitch = w + UNIT_GAP
    tops = {"A": [], "B": []}
    plates = []
    for index, letter in enumerate(text):
        made = canvas.kit_cell(kit.PCELLS[dev], {"w": f"{w}u", "l": f"{l}u"})
        mim = made.bbox("MIM")
        placed = canvas.put(made, index * pitch - mim[0], -mim[1])
        plates.append(placed.bbox("Metal5"))
        tops[letter].append(placed.bbox("TopMetal1"))

    # COMMON PLATE
    # One Metal5 sheet joins the bottom plates across the gaps.
    plate = canvas.box("Metal5", plates[0][0], plates[0][1], plates[-1][2], plates[-1][3])
    gap_x = (plates[0][2] + plates[1][0]) / 2 if len(plates) > 1 else plates[0][0] + 0.3
    canvas.label("Metal5", "c", gap_x, (plate[1] + plate[3]) / 2)

    # HALVES
    # Half a leaves upwards and half b downwards, each on a TopMetal1 strap.
    row_top = max(box[3] for box in tops["A"] + tops["B"])
    row_bottom = min(box[1] for box in tops["A"] + tops["B"])
    space = rules["tm1_space"]
    for half, letter, sign in (("a", "A", 1), ("b", "B", -1)):
        edge = row_top if sign > 0 else row_bottom
        y = edge + sign * (space + STRAP / 2)
        boxes = tops[letter]
        canvas.hwire("TopMetal1", boxes[0][0], boxes[-1][2], y, STRAP)
        for box in boxes:
            centre = (box[0] + box[2]) / 2
            canvas.vwire("TopMetal1", centre, edge - 0.5 * sign, y, STRAP)
        canvas.label("TopMetal1", half, (boxes[0][0] + boxes[-1][2]) / 2, y, size=1.0)

    # SHIELD
    ring = None
    if shield:
        ring = guard_ring(canvas, "ptap", "vss")
        inner, half_width = ring.inner, ring.width / 2
        canvas.box("Metal4", inner[0] - half_width, inner[1] - half_width, inner[2] + half_width, inner[3] + half_width)
        _shield_vias(canvas, ring)
        canvas.label("Metal1", "vss", (ring.outer[0] + ring.outer[2]) / 2, ring.bar_centre("bottom"))
    if out is not None:
        canvas.write(out)
    return canvas, ring


def _shield_vias(canvas, ring):
    """Via stacks from the ring's Metal1 up to the plane, along the left and right bars."""
    bottom, top = ring.inner[1], ring.inner[3]
    count = max(2, int((top - bottom) / SHIELD_VIAS))
    for side in ("left", "right"):
        x = ring.bar_centre(side)
        for index in range(count):
            y = bottom + (index + 0.5) * (top - bottom) / count
            canvas.stack(x, y, 1, 4)
