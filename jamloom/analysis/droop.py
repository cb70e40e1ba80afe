import sys

import numpy

from jamloom.analysis.records import MeasurementError, command, measure_file, open_time, post_script, require

CASES = 6

# pix range of the memory, V; a frame's hold is given in percent of it
RANGE = 1.2
FRAME = 20e-3


# MEASUREMENT

def droop_mv(data, start=1e-6, stop=101e-6):
    require(data, "time", "v(st)")
    pix = [name for name in data if name.startswith("v(pix")]
    if len(pix) != CASES:
        raise MeasurementError(f"{len(pix)} pix columns, {CASES} expected: {' '.join(pix) or 'none'}")

    # Window after opening
    time = data["time"]
    opened = open_time(time, data["v(st)"])
    first = opened + start
    last = opened + stop
    if last > time[-1]:
        raise MeasurementError(
            f"the record ends at {time[-1]:.6g} s, before {last:.6g} s "
            f"({stop:.6g} s after the store switch opens at {opened:.6g} s)")

    # Change at pix
    cases = {}
    for name in pix:
        change = numpy.interp(last, time, data[name]) - numpy.interp(first, time, data[name])
        cases[case_name(name)] = 1e3 * abs(float(change))
    return max(cases.values()), cases


def case_name(column):
    inner = column[len("v("):].rstrip(")")
    return inner[len("pix"):].lstrip("_") or inner


def frame_pct(data, stop=FRAME):
    """Largest change at pix from 1 us after opening to the end of a frame, in percent of the range."""
    worst, cases = droop_mv(data, stop=stop)
    scale = 0.1 / RANGE
    return worst * scale, {case: value * scale for case, value in cases.items()}


def measure(path):
    return measure_file(path, droop_mv)


def frame_figures(path):
    worst, cases = measure_file(path, frame_pct)
    return {f"frame_{case}_pct": value for case, value in cases.items()} | {
        "frame_pct": worst, "frame_mv": worst * RANGE * 10}


# COMMAND LINE
def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["frame"]:
        return command(argv[1:], "jamloom.analysis.droop frame", "framehold.txt",
                       "Hold of am2 over a 20 ms frame, largest of the six cases, in percent of the 1.2 V range.",
                       frame_figures)
    return post_script(argv, "jamloom.analysis.droop", "droop.txt",
                       "Droop at pix of the am2 hold, largest of the six cases.", droop_mv, "droop")


if __name__ == "__main__":
    sys.exit(main())
