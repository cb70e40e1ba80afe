import argparse
import math
import os
import sys

import numpy

CASES = 6


class MeasurementError(Exception):
    pass


# READING

def read_wrdata(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: empty file")

    # Header of names
    names = rows[0][1]
    if is_number(names[0]):
        raise MeasurementError(f"{path}: no header line of names; set wr_vecnames before wrdata")
    if "time" not in names:
        raise MeasurementError(f"{path}: no time column in the header")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names; set wr_singlescale before wrdata")

    # Rows of numbers
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}: line {number}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: line {number}: {name} is {field}")
            row.append(value)
        values.append(row)
    if len(values) < 2:
        raise MeasurementError(f"{path}: {len(values)} rows of data, at least 2 needed")

    # Time order
    table = numpy.array(values)
    time = table[:, names.index("time")]
    backward = numpy.flatnonzero(numpy.diff(time) <= 0)
    if backward.size:
        number = rows[backward[0] + 2][0]
        raise MeasurementError(f"{path}: line {number}: time does not increase")

    return {name: table[:, column] for column, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# MEASUREMENT

def open_time(time, strobe):
    time = numpy.asarray(time, dtype=float)
    strobe = numpy.asarray(strobe, dtype=float)
    if time.shape != strobe.shape or time.size < 2:
        raise MeasurementError("time and strobe differ in length or hold fewer than 2 samples")

    # Strobe starts high
    level = strobe[0]
    if not (level > 0 and level >= 0.5 * strobe.max()):
        raise MeasurementError(f"the strobe starts at {level:.6g} V, not high")

    # First fall through half
    half = 0.5 * level
    below = numpy.flatnonzero(strobe < half)
    if below.size == 0:
        raise MeasurementError(f"the strobe never falls below {half:.6g} V")
    after = below[0]
    before = after - 1
    fraction = (strobe[before] - half) / (strobe[before] - strobe[after])
    return float(time[before] + fraction * (time[after] - time[before]))


def droop_mv(data, start=1e-6, stop=101e-6):
    for name in ("time", "v(st)"):
        if name not in data:
            raise MeasurementError(f"no {name} column")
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


def measure(path):
    data = read_wrdata(path)
    try:
        return droop_mv(data)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


# COMMAND LINE

def default_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "droop.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jamloom.analysis.droop",
        description="Droop at pix of the am2 hold, largest of the six cases.")
    parser.add_argument("file", nargs="?", help="wrdata record, $SIGNOFF_DIR/droop.txt if omitted")
    arguments = parser.parse_args(argv)

    try:
        worst, cases = measure(arguments.file or default_path())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for case, value in cases.items():
        print("droop_%s_mv = %.6g" % (case, value))
    print("droop_mv = %.6g" % worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
