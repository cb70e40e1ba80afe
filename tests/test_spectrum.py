import math
import pathlib

import numpy
import pytest

from jamloom.analysis import spectrum
from jamloom.analysis.spectrum import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "spectrum"
VMID = 1.65
FIGURES = ["product_17k5_mv", "product_22k5_mv", "spur_mv", "spur_khz", "spur_db"]


# RECORDS

def steps(end=520e-6, widest=0.4e-6, seed=1):
    # Uneven steps between a quarter of the widest and the widest
    generator = numpy.random.default_rng(seed)
    count = int(2 * end / widest) + 10
    time = numpy.concatenate([[0], numpy.cumsum(generator.uniform(0.25, 1, count) * widest)])
    return numpy.append(time[time < end], end)


def tones(time, lines, seed=2):
    # Lines at random phases on vmid
    generator = numpy.random.default_rng(seed)
    out = numpy.full_like(time, VMID)
    for frequency, amplitude in lines.items():
        out += amplitude * numpy.cos(2 * numpy.pi * frequency * time + generator.uniform(0, 2 * numpy.pi))
    return out


def pair(time, rbeta=2.0, delta=5e-3, kf=0.15):
    x = 0.6 * numpy.cos(2 * numpy.pi * 2.5e3 * time)
    y = 0.6 * numpy.cos(2 * numpy.pi * 20e3 * time)
    return VMID + rbeta * 2 * x * (delta - kf * y)


def write(path, time, out, name="v(out)", extra=None):
    columns = {"time": time, name: out, **(extra or {})}
    table = numpy.column_stack(list(columns.values()))
    numpy.savetxt(path, table, fmt="%.15e", header=" ".join(columns), comments="")
    return path


def projection(time, out, frequency):
    phase = 2 * numpy.pi * frequency * time
    cosine = 2 * numpy.mean(out * numpy.cos(phase))
    sine = 2 * numpy.mean(out * numpy.sin(phase))
    return math.hypot(cosine, sine)


# HAND FIGURE

def test_triode_pair_against_hand():
    # The pair gives 2 beta x (delta - kf y) at the drain level, times R at out.
    # Product lines 2 R beta kf (0.6 * 0.6 / 2) = 2 * 2 * 0.15 * 0.18 = 108 mV
    # Line at 2.5 kHz 2 R beta delta 0.6 = 2 * 2 * 0.005 * 0.6 = 12 mV
    # 20 log10(108 / 12) = 20 log10(9) = 19.085 dB
    time = steps()
    figures = spectrum.lines(time, pair(time))
    assert figures["product_17k5_mv"] == pytest.approx(108, rel=1e-3)
    assert figures["product_22k5_mv"] == pytest.approx(108, rel=1e-3)
    assert figures["spur_mv"] == pytest.approx(12, rel=1e-3)
    assert figures["spur_khz"] == pytest.approx(2.5)
    assert figures["spur_db"] == pytest.approx(19.1, abs=0.05)
    assert figures["spur_db"] == pytest.approx(20 * math.log10(9), abs=0.01)
    assert spectrum.spur_db(time, pair(time)) == figures["spur_db"]


def test_ngspice_record_of_the_pair(monkeypatch, capsys):
    # Record of the same pair from a behavioural source in ngspice
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert spectrum.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed) == FIGURES
    assert float(printed["spur_khz"]) == 2.5
    assert float(printed["spur_db"]) == pytest.approx(20 * math.log10(9), abs=0.01)


def test_projection_agrees_with_fft():
    # Record on the grid itself, so that interpolation leaves the samples alone
    time = numpy.arange(5201) * 1e-7
    lines = {2.5e3: 0.004, 17.5e3: 0.051, 22.5e3: 0.047, 37.5e3: 0.0062, 160e3: 0.02}
    out = tones(time, lines)
    figures = spectrum.lines(time, out)
    assert figures["spur_khz"] == pytest.approx(37.5)
    window = slice(1000, 5000)
    for name, frequency in [("product_17k5_mv", 17.5e3), ("product_22k5_mv", 22.5e3), ("spur_mv", 37.5e3)]:
        assert figures[name] == pytest.approx(1e3 * projection(time[window], out[window], frequency), rel=1e-6)
        assert figures[name] == pytest.approx(1e3 * lines[frequency], rel=1e-6)


# LIMIT

@pytest.mark.parametrize("below", [25.0, 24.9])
@pytest.mark.parametrize("frequency", [2.5e3, 20e3])
def test_limit_edge(below, frequency):
    time = steps()
    out = tones(time, {17.5e3: 0.1, 22.5e3: 0.12, frequency: 0.1 * 10 ** (-below / 20)})
    assert spectrum.spur_db(time, out) == pytest.approx(below, abs=0.01)


# WORST LINES

@pytest.mark.parametrize("lower, upper", [(0.08, 0.1), (0.1, 0.08)])
def test_smaller_product(lower, upper):
    time = steps()
    figures = spectrum.lines(time, tones(time, {17.5e3: lower, 22.5e3: upper, 2.5e3: 0.002}))
    assert figures["spur_db"] == pytest.approx(20 * math.log10(0.08 / 0.002), abs=0.01)


@pytest.mark.parametrize("first, last, frequency", [(3e-3, 2e-3, 2.5), (2e-3, 3e-3, 97.5)])
def test_largest_spur(first, last, frequency):
    # Fine steps, so that 97.5 kHz loses little to interpolation
    time = steps(widest=0.1e-6)
    figures = spectrum.lines(time, tones(time, {17.5e3: 0.1, 22.5e3: 0.1, 2.5e3: first, 97.5e3: last}))
    assert figures["spur_khz"] == pytest.approx(frequency)
    assert figures["spur_mv"] == pytest.approx(3, rel=1e-3)


def test_lines_outside_the_band_ignored():
    time = steps(widest=0.1e-6)
    lines = {17.5e3: 0.1, 22.5e3: 0.1, 100e3: 0.001, 102.5e3: 0.01}
    figures = spectrum.lines(time, tones(time, lines) + 1.0)
    assert figures["spur_khz"] == pytest.approx(100)
    assert figures["spur_mv"] == pytest.approx(1, rel=1e-3)


# INTERPOLATION

def test_band_edge_loss_at_widest_step():
    # Linear interpolation of 0.5 us steps passes 97.5 kHz at sinc^2(f h), 0.068 dB down.
    time = numpy.arange(1041) * 0.5e-6
    figures = spectrum.lines(time, tones(time, {17.5e3: 0.1, 22.5e3: 0.1, 97.5e3: 0.01}))
    hand = 20 * math.log10(numpy.sinc(97.5e3 * 0.5e-6) ** 2)
    assert hand == pytest.approx(-0.068, abs=0.001)
    assert 20 * math.log10(figures["spur_mv"] / 10) == pytest.approx(hand, abs=0.005)


@pytest.mark.parametrize("step, passes", [(0.5e-6, True), (0.51e-6, False)])
def test_widest_step_edge(step, passes):
    time = steps(widest=0.2e-6)
    time = numpy.concatenate([time[time < 300e-6], [300e-6, 300e-6 + step], time[time > 300e-6 + step]])
    out = pair(time)
    if passes:
        assert spectrum.spur_db(time, out) == pytest.approx(20 * math.log10(9), abs=0.01)
    else:
        with pytest.raises(MeasurementError, match="under-samples"):
            spectrum.spur_db(time, out)


def test_step_outside_the_window_allowed():
    time = steps()
    time = time[(time <= 40e-6) | (time >= 60e-6)]
    assert spectrum.spur_db(time, pair(time)) == pytest.approx(20 * math.log10(9), abs=0.01)


# ZERO LINES

@pytest.mark.parametrize("lines", [{}, {2.5e3: 0.01}, {17.5e3: 0.1, 2.5e3: 0.01}])
def test_zero_product_fails(lines):
    # Record on the grid, so that interpolation adds no lines of its own
    time = numpy.arange(5201) * 1e-7
    with pytest.raises(MeasurementError, match="no product"):
        spectrum.spur_db(time, tones(time, lines))


def test_zero_spur_fails():
    # Pure products on vmid leave only FFT rounding in the other bins
    time = numpy.arange(5201) * 1e-7
    with pytest.raises(MeasurementError, match="other than the products is zero"):
        spectrum.spur_db(time, tones(time, {17.5e3: 0.1, 22.5e3: 0.1}))


# COLUMNS

@pytest.mark.parametrize("names, passes", [
    (["out"], True),
    (["v(out)"], True),
    (["out", "v(out)"], False),
    (["v(pix)"], False),
])
def test_output_column(names, passes):
    time = steps()
    data = {"time": time, "v(k1)": numpy.zeros_like(time)}
    data.update({name: pair(time) for name in names})
    if passes:
        assert spectrum.measure(data)["spur_db"] == pytest.approx(20 * math.log10(9), abs=0.01)
    else:
        with pytest.raises(MeasurementError, match="one output column"):
            spectrum.measure(data)


def test_arrays_checked():
    time = steps()
    out = pair(time)
    with pytest.raises(MeasurementError, match="differ in length"):
        spectrum.spur_db(time, out[:-1])
    with pytest.raises(MeasurementError, match="does not increase"):
        spectrum.spur_db(time[::-1], out)
    with pytest.raises(MeasurementError, match="not finite"):
        spectrum.spur_db(time, numpy.where(time > 200e-6, numpy.nan, out))


# BROKEN RECORDS

def broken(tmp_path, kind):
    path = tmp_path / "twotone.txt"
    time = steps()
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_text("")
    elif kind == "garbled":
        return CASES / "garbled.txt"
    elif kind == "no out":
        write(path, time, pair(time), name="v(outp)")
    elif kind == "time backward":
        swapped = time.copy()
        swapped[500], swapped[501] = time[501], time[500]
        write(path, swapped, pair(time))
    elif kind == "ends at 450 us":
        write(path, time[time <= 450e-6], pair(time[time <= 450e-6]))
    elif kind == "starts at 120 us":
        write(path, time[time >= 120e-6], pair(time[time >= 120e-6]))
    elif kind == "1 us gap":
        kept = time[(time <= 300e-6) | (time >= 301e-6)]
        write(path, kept, pair(kept))
    return path


@pytest.mark.parametrize("kind, message", [
    ("missing", "cannot read"),
    ("empty", "empty file"),
    ("garbled", "not a number"),
    ("no out", "one output column"),
    ("time backward", "does not increase"),
    ("ends at 450 us", "ends at"),
    ("starts at 120 us", "starts at"),
    ("1 us gap", "under-samples"),
])
def test_broken_record_fails(tmp_path, capsys, kind, message):
    path = broken(tmp_path, kind)
    with pytest.raises(MeasurementError, match=message) as raised:
        spectrum.measure_record(path)
    assert path.name in str(raised.value)

    assert spectrum.main([str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and output.err.count("\n") == 1


def test_main_without_file_or_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spectrum.main([]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR" in output.err
