import sys

import numpy

from jamloom.analysis.records import MeasurementError, command, measure_file, open_time, require

# pix targets of the three memories, V
LEVELS = {"105": 1.05, "165": 1.65, "225": 2.25}

# Window around the strobe's fall through half, s
# The 10 ns fall starts 95 ns after the first point. pix settles within 50 ns of the fall at every corner
# and droops by less than a microvolt in 1 us, so the second point sits on flat ground too.
BEFORE = 100e-9
AFTER = 1e-6

# A held level this far from its target means the bench did not find its store level.
TRACKING = 10e-3


# MEASUREMENT

def steps(data, before=BEFORE, after=AFTER):
    """Signed change at pix of each memory across the store switch's opening, in mV, and pix before it in V."""
    columns = {level: f"v(pix_{level})" for level in LEVELS}
    require(data, "time", "v(st)", *columns.values())
    time, strobe = data["time"], data["v(st)"]

    # Window around the opening
    opened = open_time(time, strobe)
    first, last = opened - before, opened + after
    if first < time[0]:
        raise MeasurementError(f"the record starts at {time[0]:.6g} s, after {first:.6g} s "
                               f"({before:.6g} s before the store switch opens at {opened:.6g} s)")
    if last > time[-1]:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before {last:.6g} s "
                               f"({after:.6g} s after the store switch opens at {opened:.6g} s)")

    # Strobe stays low
    inside = (time > opened) & (time <= last)
    risen = numpy.flatnonzero(inside & (strobe >= 0.5 * strobe[0]))
    if risen.size:
        raise MeasurementError(f"the strobe is high again at {time[risen[0]]:.6g} s, "
                               f"before the settled point at {last:.6g} s")

    # Change at pix
    held, changes = {}, {}
    for level, name in columns.items():
        start = float(numpy.interp(first, time, data[name]))
        if abs(start - LEVELS[level]) > TRACKING:
            raise MeasurementError(f"{name} is {start:.6g} V before the strobe falls, not {LEVELS[level]:g} V")
        held[level] = start
        changes[level] = 1e3 * (float(numpy.interp(last, time, data[name])) - start)
    return changes, held


def figures(data):
    changes, held = steps(data)
    result = {f"step{level}_mv": change for level, change in changes.items()}

    # Offset and gain error
    # The mean step shifts every level alike; the difference of the outer steps stretches the range.
    spread = changes["225"] - changes["105"]
    span = 1e3 * (held["225"] - held["105"])
    result["common_mv"] = sum(changes.values()) / len(changes)
    result["spread_mv"] = spread
    result["gain_error_pct"] = 100 * spread / span
    return result


def measure(path):
    return measure_file(path, figures)


# COMMAND LINE
def main(argv=None):
    return command(argv, "jamloom.analysis.holdstep", "holdstep.txt",
                   "Hold step at pix of am2 at 1.05, 1.65 and 2.25 V, signed, as the store switch opens.",
                   measure)


if __name__ == "__main__":
    sys.exit(main())
