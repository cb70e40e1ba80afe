import sys

import numpy

from jamloom.analysis.records import MeasurementError, command, measure_file, require

STEP = 0.05
EDGE = 0.8
FIT = 0.6
SQUARE = FIT * FIT
SHARE = 0.03
MULTIPLIERS = 4

# Sweep values carry float noise of about 1e-16 V from the stepping in ngspice.
SNAP = 1e-6

# A flat output fits a gain of float noise, near 1e-16 /V, so anything this small counts as zero.
FLOOR = 1e-9


# GRID

def check_grid(x, y):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    steps = round(EDGE / STEP)

    # Points on the grid
    column = numpy.rint(x / STEP)
    row = numpy.rint(y / STEP)
    off = ((abs(x - column * STEP) > SNAP) | (abs(y - row * STEP) > SNAP)
           | (abs(column) > steps) | (abs(row) > steps))
    if off.any():
        first = numpy.flatnonzero(off)[0]
        raise MeasurementError(
            f"x = {x[first]:.9g} V, y = {y[first]:.9g} V is off the grid of {STEP} V steps to +/- {EDGE} V")

    # Each point once
    count = numpy.zeros((2 * steps + 1, 2 * steps + 1), dtype=int)
    numpy.add.at(count, (column.astype(int) + steps, row.astype(int) + steps), 1)
    repeated = numpy.argwhere(count > 1)
    if repeated.size:
        i, j = repeated[0]
        raise MeasurementError(
            f"x = {(i - steps) * STEP:.2f} V, y = {(j - steps) * STEP:.2f} V appears {count[i, j]} times")
    missing = numpy.argwhere(count == 0)
    if missing.size:
        i, j = missing[0]
        raise MeasurementError(
            f"no point at x = {(i - steps) * STEP:.2f} V, y = {(j - steps) * STEP:.2f} V, "
            f"{len(missing)} of the {count.size} grid points missing")


# FIT

def fit(x, y, out):
    """Least-squares V0 + M x y over +/- 0.6 V; returns V0, M and the error at every point."""
    x, y, out = (numpy.asarray(values, dtype=float) for values in (x, y, out))
    if not numpy.isfinite(out).all():
        raise MeasurementError("the output is not finite at every point")

    inside = (abs(x) <= FIT + SNAP) & (abs(y) <= FIT + SNAP)
    basis = numpy.column_stack([numpy.ones(inside.sum()), x[inside] * y[inside]])
    try:
        (offset, gain), _, rank, _ = numpy.linalg.lstsq(basis, out[inside], rcond=None)
    except (numpy.linalg.LinAlgError, ValueError):
        raise MeasurementError(f"no fit over +/- {FIT} V") from None
    if rank < 2:
        raise MeasurementError(f"x y does not vary over +/- {FIT} V, no fit")
    if not (numpy.isfinite(offset) and numpy.isfinite(gain)):
        raise MeasurementError(f"the fit over +/- {FIT} V is not finite")

    return float(offset), float(gain), out - (offset + gain * x * y)


def width(x, y, error, bound):
    """Side of the widest grid square around vmid whose errors all stay within the bound."""
    x, y, error = (numpy.asarray(values, dtype=float) for values in (x, y, error))
    if not numpy.isfinite(error).all():
        raise MeasurementError("the error is not finite at every point")
    if not (numpy.isfinite(bound) and bound > 0):
        raise MeasurementError(f"error bound of {bound:.6g} V")

    # Squares out to the data
    reach = numpy.maximum(abs(x), abs(y))
    if not (reach <= SNAP).any():
        raise MeasurementError("no point at the centre")
    failing = abs(error) > bound
    passed = -1
    for steps in range(round(EDGE / STEP) + 1):
        half = steps * STEP
        if half > reach.max() + SNAP or (failing & (reach <= half + SNAP)).any():
            break
        passed = steps

    # Whole grid steps, free of float noise
    return round(2 * STEP * passed, 9) if passed >= 0 else 0.0


# FIGURES

def measure(data):
    require(data, "x", "y", "out1")
    x, y = data["x"], data["y"]
    check_grid(x, y)

    # One multiplier
    offset, gain, error = fit_column(data, "out1")
    full = abs(gain) * SQUARE
    if not full > FLOOR:
        raise MeasurementError(f"out1 has a full scale of {full:.3g} V, no product to measure")
    inside = (abs(x) <= FIT + SNAP) & (abs(y) <= FIT + SNAP)
    figures = {
        "width_v": width(x, y, error, SHARE * full),
        "fs_mv": 1e3 * full,
        "m_per_v": gain,
        "v0_v": offset,
        "error_pct": 100 * abs(error[inside]).max() / full,
    }

    # Four multipliers
    # Bound from four times the full scale of out1, as the row reads, not from the gain fitted to out4.
    if "out4" in data:
        _, gain4, error4 = fit_column(data, "out4")
        if not abs(gain4) * SQUARE > FLOOR:
            raise MeasurementError(f"out4 has a full scale of {abs(gain4) * SQUARE:.3g} V, no product to measure")
        full4 = MULTIPLIERS * full
        figures["width4_v"] = width(x, y, error4, SHARE * full4)
        figures["m4_per_v"] = gain4
        figures["error4_pct"] = 100 * abs(error4[inside]).max() / full4

    return figures


def fit_column(data, name):
    try:
        return fit(data["x"], data["y"], data[name])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None


def measure_record(path):
    return measure_file(path, measure, scale="v-sweep")


# COMMAND LINE

def main(argv=None):
    return command(argv, "jamloom.analysis.window", "window.txt",
                   "Window, full scale and fit of the A2U product from a DC grid of x and y.", measure_record)


if __name__ == "__main__":
    sys.exit(main())
