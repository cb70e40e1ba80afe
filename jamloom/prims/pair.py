from fractions import Fraction

from jamloom import kit
from jamloom.prims import row

DEVICES = ("A", "B")
MOS = tuple(model for model in kit.PCELLS if model.endswith(("_nmos", "_pmos")))


class PrimitiveError(ValueError):
    pass


def centroid(pattern, letter):
    places = [index for index, name in enumerate(pattern) if name == letter]
    return Fraction(sum(places), len(places))


def check_size(dev, w, l, devices=MOS):
    if dev not in devices:
        raise PrimitiveError(f"unknown device {dev!r}; this primitive is drawn of {' or '.join(devices)}")
    span = kit.limits(dev)
    for key, value in (("w", w), ("l", l)):
        low, high = span[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not low - 1e-9 <= value <= high + 1e-9:
            raise PrimitiveError(f"{key} = {value} um of {dev} lies outside the kit's {low} to {high} um")


def check_dummies(dummies):
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise PrimitiveError(f"dummies = {dummies!r}: give a whole number of dummy fingers for each end")


def check(dev, w, l, nf, pattern, dummies, unbalanced=False):
    check_size(dev, w, l)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 2:
        raise PrimitiveError(f"nf = {nf!r}: a pair needs at least two fingers")
    check_dummies(dummies)
    if not isinstance(pattern, str) or not pattern:
        raise PrimitiveError("the pattern is empty")
    strangers = sorted(set(pattern) - set(DEVICES))
    if strangers:
        raise PrimitiveError(f"pattern {pattern!r} holds {''.join(strangers)}, which is not one of the devices {''.join(DEVICES)}")
    if len(pattern) != nf:
        raise PrimitiveError(f"pattern {pattern!r} places {len(pattern)} fingers, not nf = {nf}")
    missing = [letter for letter in DEVICES if letter not in pattern]
    if missing:
        raise PrimitiveError(f"pattern {pattern!r} has no finger of {''.join(missing)}")
    if not unbalanced:
        if pattern.count("A") != pattern.count("B"):
            raise PrimitiveError(f"pattern {pattern!r} gives A and B unequal finger counts; ask for an unbalanced placement to draw it")
        if centroid(pattern, "A") != centroid(pattern, "B"):
            raise PrimitiveError(
                f"pattern {pattern!r} puts the centroid of A at finger {float(centroid(pattern, 'A')):g} "
                f"and of B at {float(centroid(pattern, 'B')):g}; ask for an unbalanced placement to draw it")


def slots(dev, w, l, pattern, dummies):
    bulk = bulk_net(dev)
    dummy = row.Finger(dev, w, l, bulk, bulk, bulk, "dummy")
    fingers = []
    for index, letter in enumerate(pattern):
        drain, gate = f"d{letter.lower()}", f"g{letter.lower()}"
        left, right = (drain, "s") if index % 2 == 0 else ("s", drain)
        fingers.append(row.Finger(dev, w, l, left, gate, right, letter))
    placed = [dummy] * dummies + fingers + [dummy] * dummies
    placed.append(row.Tap(bulk_tap(dev), bulk))
    return placed


def bulk_tap(dev):
    return "ntap" if dev == "sg13_hv_pmos" else "ptap"


def bulk_net(dev):
    return "vdd" if dev == "sg13_hv_pmos" else "vss"


def pair(dev, w, l, nf, pattern, dummies, canvas=None, out=None, unbalanced=False, name="pair"):
    """Two matched devices with their fingers in pattern order; checks everything before it draws."""
    check(dev, w, l, nf, pattern, dummies, unbalanced)
    from jamloom.layout.draw import Canvas

    canvas = canvas or Canvas.new(name)
    terminals, _ = row.place(canvas, slots(dev, w, l, pattern, dummies))
    top = max(top for _, _, top in terminals) + row.CHANNEL_CLEARANCE
    ports = ["da", "db", "ga", "gb", "s", bulk_net(dev)]
    tracks, _ = row.channel(canvas, terminals, top, ports=ports)
    if out is not None:
        canvas.write(out)
    return canvas, tracks
