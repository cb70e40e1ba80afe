import sys

import klayout.db as db

from jamloom import kit
from jamloom.checks.cells import command


# TAP DIFFUSION
def taps(cell, kind):
    """ptap is p+ Activ off the n-wells, ntap is Activ inside an n-well without p+."""
    activ, implant, well = cell.region("Activ"), cell.region("pSD"), cell.region("NWell")
    if kind == "ptap":
        return ((activ & implant) - well).merged()
    return ((activ & well) - implant).merged()


def loops(tap, devices):
    """Tap polygons whose holes hold every device, innermost first."""
    found = []
    for polygon in tap.each():
        if polygon.holes() == 0:
            continue
        filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
        holes = filled - db.Region(polygon)
        if (devices - holes).is_empty():
            found.append(polygon)
    return sorted(found, key=lambda polygon: polygon.area())


def surrounds(tap, devices):
    """Whether tap diffusion lies beside the devices on all four sides."""
    box = devices.bbox()
    extent = tap.bbox() + box
    bands = (
        db.Box(extent.left, box.bottom, box.left, box.top),
        db.Box(box.right, box.bottom, extent.right, box.top),
        db.Box(box.left, extent.bottom, box.right, box.bottom),
        db.Box(box.left, box.top, box.right, extent.top),
    )
    return all(not (tap & db.Region(band)).is_empty() for band in bands)


def carried(cell, layer, region):
    """Labels of the nets whose shapes on layer touch region."""
    names = set()
    for net in cell.nets.touching(layer, region):
        names |= cell.nets.names(net)
    return names


def described(names):
    return "no label" if not names else "only " + ", ".join(sorted(names))


# RINGS
def rings(cell, entry, devices):
    findings = []
    for kind in kit.TAPS:
        listed = [ring for ring in entry.rings if ring.kind == kind]
        tap = taps(cell, kind)
        closed = loops(tap, devices)
        for ring, polygon in zip(listed, closed):
            names = carried(cell, "diffusion", db.Region(polygon))
            if ring.net not in names:
                findings.append(f"{kind} ring on {ring.net} is not tied to {ring.net}: its metal carries {described(names)}")
        for ring in listed[len(closed):]:
            if surrounds(tap, devices):
                findings.append(f"{kind} ring on {ring.net} is open: its diffusion lies on all four sides "
                                "but does not close round the devices")
            else:
                findings.append(f"{kind} ring on {ring.net} is absent: no {kind} diffusion closes round the devices")
        for polygon in closed[len(listed):]:
            box = polygon.bbox()
            findings.append(f"a closed {kind} ring round the devices ({cell.um(box.width()):.2f} x "
                            f"{cell.um(box.height()):.2f} um) is not in the table")
    return findings


# PLANES
# Where a shielded net climbs through the plane's own layer the plane must leave it a hole, so the net's
# shapes this close to its own pieces on that layer may lie outside the plane.
CLIMB = 1.0


def guarded(cell, plane):
    """The shapes the plane must cover: a layer, or one net's shapes on a metal."""
    if not plane.of:
        return cell.region(plane.under), f"the {plane.under}"
    nets = [net for net in cell.nets.each() if plane.of in cell.nets.names(net)]
    if not nets:
        return None, f"no net is labelled {plane.of}"
    shapes, own = db.Region(), db.Region()
    for net in nets:
        shapes += cell.nets.shapes(net, plane.under)
        own += cell.nets.shapes(net, plane.layer)
    climb = int(round(CLIMB / cell.dbu))
    return (shapes - own.sized(climb)).merged(), f"the {plane.under} of {plane.of}"


def plane(cell, plane):
    name = f"{plane.layer} plane on {plane.net}"
    metal, (under, what) = cell.region(plane.layer), guarded(cell, plane)
    if under is None:
        return [f"{name}: {what}"]
    if under.is_empty():
        return [f"{name}: the cell draws no {what[len('the '):]} for it to lie under"]
    if (metal & under).is_empty():
        return [f"{name} is absent: no {plane.layer} lies under {what}"]

    findings, covering = [], db.Region()
    for net in cell.nets.overlapping(plane.layer, under):
        names = cell.nets.names(net)
        covering += cell.nets.shapes(net, plane.layer)
        if plane.net not in names:
            findings.append(f"{name} is not on {plane.net}: its {plane.layer} under {what} "
                            f"carries {described(names)}")
    uncovered = (under - covering).merged()
    if not uncovered.is_empty():
        area = uncovered.area() * cell.dbu ** 2
        findings.append(f"{name} does not cover {what}: {area:.3f} um2 of it lies outside the plane")
    return findings


# CHECK
def check(cell, entry):
    devices = cell.devices()
    findings = []
    if not devices.is_empty():
        findings += rings(cell, entry, devices)
    elif entry.rings:
        findings.append("the cell draws no gate or MIM plate for a ring to close round")
    for listed in entry.planes:
        findings += plane(cell, listed)

    parts = [f"{ring.kind} ring on {ring.net} closed and tied" for ring in entry.rings]
    parts += [f"{listed.layer} plane on {listed.net} covers the {listed.under}"
              + (f" of {listed.of}" if listed.of else "") for listed in entry.planes]
    return findings, "; ".join(parts) or "no ring or plane listed"


def main(argv=None):
    return command(argv, "jamloom.checks.shields",
                   "Guard rings and shield planes of each cell against its layout table.", check)


if __name__ == "__main__":
    sys.exit(main())
