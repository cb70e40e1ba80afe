import sys

import numpy

from jamloom.analysis.records import MeasurementError, bench_command, crossings, measure_file, require

DIRECTIONS = ("up", "down")

# after rd1 rises, s
READ = 2e-6

# after the store strobes close, s
SETTLE = 1e-6

# The closing edge is 10 ns, so 20 ns after its middle the switch is off
# and the memory's own follower has not yet moved the hold node.
CLOSED = 20e-9

# closing instants of the short and the long strobe, s
ALIGNED = 2e-9


# EDGES

def edges(time, line, name):
    """Rising and falling times of a control line that starts low, through half of its highest level."""
    time = numpy.asarray(time, dtype=float)
    line = numpy.asarray(line, dtype=float)
    if time.shape != line.shape or time.size < 2:
        raise MeasurementError(f"time and {name} differ in length or hold fewer than 2 samples")

    # Starts low, or never rises
    top = line.max()
    if top <= 0:
        return [], []
    half = 0.5 * top
    if line[0] >= half:
        raise MeasurementError(f"{name} starts at {line[0]:.6g} V, not low")
    return crossings(time, line, half)


def closing(time, strobe, name):
    """Time at which a store strobe closes after its last opening."""
    openings, closings = edges(time, strobe, name)
    if not openings:
        raise MeasurementError(f"{name} never rises")
    shut = [moment for moment in closings if moment > openings[-1]]
    if not shut:
        raise MeasurementError(f"{name} rises at {openings[-1]:.6g} s and never falls")
    return shut[0]


def sample(time, values, at, when):
    if at > time[-1]:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before {at:.6g} s ({when})")
    return float(numpy.interp(at, time, values))


# PIXEL LEVELS

def levels(data, read=READ):
    """pix of the dark and of the full pixel after memory 1 stored them, and the span between, in V."""
    require(data, "time", "v(st1)", "v(rd1)", "v(pix_dark)", "v(pix_full)")
    time = data["time"]

    # First read after the store
    stored = closing(time, data["v(st1)"], "st1")
    rising, falling = edges(time, data["v(rd1)"], "rd1")
    selected = [moment for moment in rising if moment > stored]
    if not selected:
        raise MeasurementError(f"rd1 does not rise after st1 closes at {stored:.6g} s")
    at = selected[0] + read
    released = [moment for moment in falling if moment > selected[0]]
    if released and released[0] < at:
        raise MeasurementError(f"rd1 falls at {released[0]:.6g} s, before the read at {at:.6g} s")

    # Levels
    when = f"{read:.3g} s after rd1 rises"
    dark = sample(time, data["v(pix_dark)"], at, when)
    full = sample(time, data["v(pix_full)"], at, when)
    return {"pix_dark_v": dark, "pix_full_v": full, "span_v": dark - full}


def measure(path):
    return measure_file(path, levels)


# STORE DRIVE

def short_mv(data, settle=SETTLE):
    """Hold node after the 1 us strobe against after the 20 us strobe, worse of writing up and down, in mV."""
    require(data, "time", "v(st_short)", "v(st_long)")
    time = data["time"]

    # Both strobes close together
    short, long = (closing(time, data[f"v({name})"], name) for name in ("st_short", "st_long"))
    if abs(short - long) > ALIGNED:
        raise MeasurementError(f"the strobes close at {short:.6g} s and {long:.6g} s, not together")
    at = max(short, long) + settle

    # Each direction
    cases = {}
    for direction in DIRECTIONS:
        names = [f"hold_{direction}_short", f"hold_{direction}_long"]
        require(data, *names)
        written, reference = (sample(time, data[name], at, f"{settle:.3g} s after the strobes close")
                              for name in names)
        cases[direction] = 1e3 * abs(written - reference)
    return max(cases.values()), cases


def drive(data):
    worst, cases = short_mv(data)
    closed, _ = short_mv(data, CLOSED)
    figures = {f"short_{direction}_mv": cases[direction] for direction in DIRECTIONS}
    return figures | {"short_mv": worst, "short_close_mv": closed}


def measure_drive(path):
    return measure_file(path, drive)


# COMMAND LINE
BENCHES = {
    "pixel": ("frontend.txt", "pix of a dark and of a full pixel stored through memory 1, and their span.", measure),
    "drive": ("drive.txt", "Hold node of memory 1 after a 1 us store strobe from the front end, against a 20 us one.",
              measure_drive),
}


def main(argv=None):
    return bench_command(argv, "jamloom.analysis.frontend", BENCHES, default="pixel")


if __name__ == "__main__":
    sys.exit(main())
