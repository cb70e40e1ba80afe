import math
import sys
from collections.abc import Callable
from dataclasses import dataclass

import numpy

from jamloom.analysis.records import MeasurementError, bench_command, measure_file, require

# BIAS OF THE BENCHES
INPUT = 10e-6
FREQUENCY = 1e6

# Output ratios of mirror_112 against its diode
RATIOS = {"o1": 1, "o2": 2}


# MEASUREMENTS

def pair_figures(data):
    row = nominal(data, "i-sweep", INPUT, "ia", "ib")
    a = current(data, "ia", row)
    b = current(data, "ib", row)
    return {
        "mismatch_pct": 100 * abs(a - b) / (0.5 * (a + b)),
        "ia_ua": 1e6 * a,
        "ib_ua": 1e6 * b,
    }


def mirror_figures(data):
    columns = {name: f"i{name}" for name in RATIOS}
    row = nominal(data, "i-sweep", INPUT, "iin", *columns.values())
    diode = current(data, "iin", row)
    outputs = {name: current(data, column, row) for name, column in columns.items()}
    errors = {name: 100 * abs(outputs[name] / (RATIOS[name] * diode) - 1) for name in RATIOS}

    figures = {"ratio_error_pct": max(errors.values()), "iin_ua": 1e6 * diode}
    figures |= {f"i{name}_ua": 1e6 * value for name, value in outputs.items()}
    figures |= {f"{name}_error_pct": value for name, value in errors.items()}
    return figures


def caparray_figures(data):
    row = nominal(data, "frequency", FREQUENCY, "ia", "ib")

    # The bench writes the imaginary part of each half's current for 1 V on c.
    omega = 2 * math.pi * data["frequency"][row]
    a = current(data, "ia", row) / omega
    b = current(data, "ib", row) / omega
    return {
        "ratio_error_pct": 100 * abs(a / b - 1),
        "ca_ff": 1e15 * a,
        "cb_ff": 1e15 * b,
    }


def nominal(data, scale, value, *names):
    """Row of the record at the bench's nominal input, after checking its columns."""
    require(data, scale, *names)
    rows = numpy.flatnonzero(numpy.isclose(data[scale], value, rtol=1e-6, atol=0))
    if rows.size != 1:
        low, high = data[scale].min(), data[scale].max()
        raise MeasurementError(f"{rows.size} rows at {scale} = {value:.6g}, one expected; "
                               f"the record runs from {low:.6g} to {high:.6g}")
    return int(rows[0])


def current(data, name, row):
    # Every sense source points along the current the cell should carry, so any other sign is a broken bench.
    value = float(data[name][row])
    if not value > 0:
        raise MeasurementError(f"{name} is {value:.6g} A, not a current into its sense source")
    return value


# BENCHES
@dataclass(frozen=True)
class Bench:
    record: str
    scale: str
    figures: Callable
    description: str


BENCHES = {
    "pair": Bench("pair.txt", "i-sweep", pair_figures,
                  "Drain current mismatch of pair_abba at 10 uA, A diode-connected and B at its potentials."),
    "mirror": Bench("mirror.txt", "i-sweep", mirror_figures,
                    "Largest ratio error of the mirror_112 outputs held at the diode voltage, 10 uA in."),
    "caparray": Bench("caparray.txt", "frequency", caparray_figures,
                      "Ratio error of the two halves of caparray_4 from their currents at 1 MHz."),
}


def measure(name, path):
    bench = BENCHES[name]
    return measure_file(path, bench.figures, scale=bench.scale)


# COMMAND LINE
def main(argv=None):
    benches = {name: (bench.record, bench.description, lambda path, name=name: measure(name, path))
               for name, bench in BENCHES.items()}
    return bench_command(argv, "jamloom.analysis.match", benches)


if __name__ == "__main__":
    sys.exit(main())
