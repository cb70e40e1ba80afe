import sys
from fractions import Fraction

import klayout.db as db

from jamloom import kit
from jamloom.checks.cells import command


# GEOMETRY
def _outline(points):
    """Signed area and first moments of a closed outline."""
    points = [(point.x, point.y) for point in points]
    area = moment_x = moment_y = 0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross
        moment_x += (x1 + x2) * cross
        moment_y += (y1 + y2) * cross
    return Fraction(area, 2), Fraction(moment_x, 6), Fraction(moment_y, 6)


def centroid(polygons):
    """Area-weighted centroid of polygons with their holes, exact in database units."""
    total = sum_x = sum_y = Fraction(0)
    for polygon in polygons:
        outlines = [(polygon.each_point_hull(), 1)]
        outlines += [(polygon.each_point_hole(index), -1) for index in range(polygon.holes())]
        for points, sign in outlines:
            area, moment_x, moment_y = _outline(list(points))
            # KLayout orients hulls and holes oppositely; the sign of each outline's own area undoes that.
            turn = 1 if area > 0 else -1
            total += sign * turn * area
            sum_x += sign * turn * moment_x
            sum_y += sign * turn * moment_y
    if total <= 0:
        raise ValueError("no area to take a centroid of")
    return sum_x / total, sum_y / total


def spread(centres):
    xs = [x for x, _ in centres.values()]
    ys = [y for _, y in centres.values()]
    return max(xs) - min(xs), max(ys) - min(ys)


def offcentre(centres, step):
    """Axes on which the members' centroids lie more than step apart, with the spread on each."""
    dx, dy = spread(centres)
    return {axis: value for axis, value in (("x", dx), ("y", dy)) if value > step}


# DEVICES
def members(cell, group):
    """Gates of each member by the nets of their source and drain, MIM plates by the net of their top plate."""
    found, findings = {member: [] for member in group}, []
    nets = cell.nets
    devices = [(gate, "diffusion", db.Region(gate).sized(1)) for gate in cell.gates().each()]
    devices += [(plate, "MIM", db.Region(plate)) for plate in cell.region("MIM").each()]
    for polygon, layer, reach in devices:
        names = set()
        for net in nets.touching(layer, reach):
            names |= nets.names(net)
        hits = [member for member in group if member in names]
        if len(hits) > 1:
            centre = polygon.bbox().center()
            findings.append(f"the device at ({cell.um(centre.x):.3f}, {cell.um(centre.y):.3f}) um "
                            f"joins {' and '.join(hits)}")
        elif hits:
            found[hits[0]].append(polygon)
    return found, findings


# CHECK
def check(cell, entry):
    findings, parts = [], []
    step = Fraction(str(kit.GRID)) / Fraction(str(cell.dbu))

    def um(value):
        return f"{cell.um(value):.4f}"

    for group in entry.matched:
        group = tuple(dict.fromkeys(group))
        label = ", ".join(group)
        if len(group) < 2:
            findings.append(f"group {label} has fewer than two members")
            continue
        found, joined = members(cell, group)
        findings += joined
        empty = [member for member in group if not found[member]]
        for member in empty:
            findings.append(f"{member} of group {label} has no gate or MIM plate")
        if joined or empty:
            continue

        centres = {member: centroid(polygons) for member, polygons in found.items()}
        dx, dy = spread(centres)
        where = ", ".join(f"{member} at ({um(x)}, {um(y)})" for member, (x, y) in centres.items())
        beyond = offcentre(centres, step)
        if beyond:
            axes = " and ".join(f"{um(value)} um in {axis}" for axis, value in beyond.items())
            findings.append(f"{label} differ by {axes}, more than the {kit.GRID} um grid: {where} um")
        else:
            parts.append(f"{label} within {um(dx)} um in x and {um(dy)} um in y: {where} um")
    return findings, "; ".join(parts) or "no matched group listed"


def main(argv=None):
    return command(argv, "jamloom.checks.centroid",
                   "Centroids of the matched devices of each cell against its layout table.", check)


if __name__ == "__main__":
    sys.exit(main())
