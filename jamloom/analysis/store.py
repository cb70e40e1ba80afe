import sys

import numpy

from jamloom.analysis.records import MeasurementError, falls, measure_file, post_script, require

DIRECTIONS = ("up", "down")

# after the write strobe closes, s
SETTLE = 1e-6


# MEASUREMENT

def lag_mv(data, settle=SETTLE):
    """Image lag: pix of a copy that held the opposite end, less pix of one that held the same level."""
    require(data, "time", "v(st)")
    time = data["time"]
    strobes = falls(time, data["v(st)"])
    if len(strobes) < 2:
        raise MeasurementError(f"the strobe falls {len(strobes)} times; a preset and a write need two")
    at = strobes[-1] + settle
    if at > time[-1]:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before {at:.6g} s")

    # Lag of each direction
    cases = {}
    for direction in DIRECTIONS:
        names = [f"v(pix_{direction}_lag)", f"v(pix_{direction}_ref)"]
        require(data, *names)
        lagging, reference = (numpy.interp(at, time, data[name]) for name in names)
        cases[direction] = 1e3 * abs(float(lagging - reference))
    return max(cases.values()), cases


def measure(path):
    return measure_file(path, lag_mv)


# COMMAND LINE
def main(argv=None):
    return post_script(argv, "jamloom.analysis.store", "store.txt",
                       "Store lag at pix of am2, worse of the two directions.", lag_mv, "lag")


if __name__ == "__main__":
    sys.exit(main())
