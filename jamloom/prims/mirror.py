from fractions import Fraction

from jamloom.prims import row
from jamloom.prims.pair import PrimitiveError, bulk_net, bulk_tap, check_dummies, check_size

LETTERS = "ABCDEFGH"

# um, a long channel for matching
WIDTH = 2.0
LENGTH = 1.0


def parse_ratio(ratio):
    """'1:1:2' -> (1, 1, 2): the diode first, then each output."""
    if isinstance(ratio, str):
        fields = ratio.split(":")
        try:
            counts = tuple(int(field) for field in fields)
        except ValueError:
            raise PrimitiveError(f"ratio {ratio!r} is not whole numbers joined by ':', such as 1:1:2") from None
    else:
        counts = tuple(ratio)
    if len(counts) < 2:
        raise PrimitiveError(f"ratio {ratio!r} names no output; give the diode and at least one output, such as 1:2")
    if len(counts) > len(LETTERS):
        raise PrimitiveError(f"ratio {ratio!r} names {len(counts)} devices; at most {len(LETTERS)} are drawn")
    if any(not isinstance(count, int) or count < 1 for count in counts):
        raise PrimitiveError(f"ratio {ratio!r} holds a count under 1; every device needs at least one unit")
    return counts


def outputs(counts):
    return [f"o{index}" for index in range(1, len(counts))]


def drains(counts):
    return ["d"] + outputs(counts)


def pattern(counts, centroid=True):
    """Letters of the fingers in placement order: A is the diode, B onwards the outputs.

    A centroid pattern doubles every count, spreads one half evenly and mirrors it, so each device is
    centred on the middle of the row.
    """
    letters = LETTERS[:len(counts)]
    if not centroid:
        return "".join(letter * count for letter, count in zip(letters, counts))
    places = sorted((Fraction(2 * index + 1, 2 * count), position, letter)
                    for position, (letter, count) in enumerate(zip(letters, counts))
                    for index in range(count))
    half = "".join(letter for _, _, letter in places)
    return half + half[::-1]


def centred(text):
    places = {}
    for index, letter in enumerate(text):
        places.setdefault(letter, []).append(index)
    centres = {letter: Fraction(sum(found), len(found)) for letter, found in places.items()}
    return len(set(centres.values())) == 1, centres


def check(dev, ratio, w, l, dummies, centroid):
    check_size(dev, w, l)
    check_dummies(dummies)
    counts = parse_ratio(ratio)
    text = pattern(counts, centroid)
    if centroid and not centred(text)[0]:
        raise PrimitiveError(f"pattern {text} of ratio {ratio!r} is not centred")
    return counts, text


def slots(dev, w, l, counts, text, dummies):
    bulk = bulk_net(dev)
    names = dict(zip(LETTERS, drains(counts)))
    dummy = row.Finger(dev, w, l, bulk, bulk, bulk, "dummy")
    fingers = []
    for index, letter in enumerate(text):
        drain = names[letter]
        left, right = (drain, "s") if index % 2 == 0 else ("s", drain)
        fingers.append(row.Finger(dev, w, l, left, "d", right, letter))
    # A tap at each end keeps every finger of a long row within the latch-up distance of one.
    tap = row.Tap(bulk_tap(dev), bulk)
    return [tap] + [dummy] * dummies + fingers + [dummy] * dummies + [tap]


def mirror(dev, ratio, centroid=True, w=WIDTH, l=LENGTH, dummies=1, canvas=None, out=None, name="mirror"):
    """A diode device and ratioed outputs, all gates on the diode's drain d; checks everything before it draws."""
    counts, text = check(dev, ratio, w, l, dummies, centroid)
    from jamloom.layout.draw import Canvas

    canvas = canvas or Canvas.new(name)
    terminals, _ = row.place(canvas, slots(dev, w, l, counts, text, dummies))
    top = max(top for _, _, top in terminals) + row.CHANNEL_CLEARANCE
    ports = drains(counts) + ["s", bulk_net(dev)]
    tracks, _ = row.channel(canvas, terminals, top, ports=ports)
    if out is not None:
        canvas.write(out)
    return canvas, tracks
