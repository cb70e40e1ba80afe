import pathlib

import numpy
import pytest

from jamloom.analysis import window
from jamloom.analysis.records import MeasurementError
from simulate import write

CASES = pathlib.Path(__file__).parent / "cases" / "window"
VALUES = numpy.round(numpy.arange(-16, 17) * 0.05, 12)

# Fit square sums for k = 1 .. 12 steps of 0.05 V: sum k^2 = 650, sum k^4 = 60710.
# Fitting x y to x^3 y over +/- 0.6 V gives sum x^4 / sum x^2 = 0.0025 * 60710 / 650 V^2.
SPREAD = 0.2335


# RECORDS

def grid():
    # x inner, as ngspice writes a nested sweep
    x, y = numpy.meshgrid(VALUES, VALUES)
    return x.ravel(), y.ravel()


def record(out1=lambda x, y: 1.65 + 0.5 * x * y, out4=None):
    x, y = grid()
    data = {"v-sweep": x, "x": x, "y": y}
    if out1 is not None:
        data["out1"] = out1(x, y)
    if out4 is not None:
        data["out4"] = out4(x, y)
    return data


def bump(x, y, points):
    out = 1.65 + 0.5 * x * y
    for (px, py), size in points.items():
        out = out + numpy.where(numpy.isclose(x, px) & numpy.isclose(y, py), size, 0)
    return out


# HAND EDGES

def cubic_edge(half):
    """The a of V0 + M x y (1 - a x^2) whose worst error on the square of this half-width is exactly the bound."""
    # Fitted gain M (1 - a S), error -M a x y (x^2 - S), worst |M| a g on the square.
    # The bound is 0.03 * 0.36 |M| (1 - a S), so a g = 0.0108 (1 - a S).
    values = VALUES[abs(VALUES) <= half + 1e-9]
    g = half * abs(values * (values ** 2 - SPREAD)).max()
    return 0.0108 / (g + 0.0108 * SPREAD)


def load_edge(half, ratio):
    """The b of V0 + ratio M p (1 - b p^2), p = x y, at its edge on the square of this half-width."""
    # Fitted gain ratio M (1 - b S^2), error -ratio M b p (p^2 - S^2).
    # The bound is 0.03 * 4 * 0.36 |M| with out1 ideal, free of b.
    values = VALUES[abs(VALUES) <= half + 1e-9]
    product = numpy.outer(values, values)
    g = abs(product * (product ** 2 - SPREAD ** 2)).max()
    return 0.0432 / (ratio * g)


# FIGURES

def test_ideal_product():
    figures = window.measure(record(out4=lambda x, y: 1.65 + 2 * x * y))
    assert figures["width_v"] == 1.6
    assert figures["width4_v"] == 1.6
    assert figures["fs_mv"] == pytest.approx(180, rel=1e-9)
    assert figures["m_per_v"] == pytest.approx(0.5, rel=1e-9)
    assert figures["m4_per_v"] == pytest.approx(2, rel=1e-9)
    assert figures["v0_v"] == pytest.approx(1.65, rel=1e-9)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["error4_pct"] == pytest.approx(0, abs=1e-9)


# The square grows by a step on each side, so the width moves in 0.1 V steps and the case
# just past the 1.2 V limit reads 1.1 V.
@pytest.mark.parametrize("half, factor, expected", [
    (0.6, 0.999, 1.2),
    (0.6, 1.001, 1.1),
    (0.3, 0.999, 0.6),
    (0.3, 1.001, 0.5),
    (0.8, 0.999, 1.6),
])
def test_cubic_edge(half, factor, expected):
    a = factor * cubic_edge(half)
    figures = window.measure(record(lambda x, y: 1.65 + 0.5 * x * y * (1 - a * x ** 2)))
    assert figures["width_v"] == expected
    assert figures["m_per_v"] == pytest.approx(0.5 * (1 - a * SPREAD), rel=1e-9)
    assert figures["fs_mv"] == pytest.approx(180 * (1 - a * SPREAD), rel=1e-9)


def test_cubic_edge_values():
    # Worked edges: g(0.6) = 0.6 * 0.6 * 0.1265 = 0.04554, g(0.65) = 0.65 * 0.65 * 0.189 = 0.0798525
    assert cubic_edge(0.6) == pytest.approx(0.0108 / (0.04554 + 0.0108 * 0.2335), rel=1e-12)
    assert cubic_edge(0.65) == pytest.approx(0.0108 / (0.0798525 + 0.0108 * 0.2335), rel=1e-12)


@pytest.mark.parametrize("point", [(0.7, 0.3), (-0.7, 0.3), (0.3, -0.7), (-0.3, -0.7)])
def test_mirrored_bumps(point):
    figures = window.measure(record(lambda x, y: bump(x, y, {point: 0.01})))
    assert figures["width_v"] == 1.3
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("near, far, expected", [
    (0.02, 0.01, 0.3),
    (0.01, 0.02, 0.3),
    (0.003, 0.02, 1.0),
    (0.02, 0.003, 0.3),
])
def test_two_bumps_in_both_orders(near, far, expected):
    # Bound 5.4 mV; the nearer failing bump sets the width, the larger one the error
    figures = window.measure(record(lambda x, y: bump(x, y, {(0.1, -0.2): near, (-0.5, 0.55): far})))
    assert figures["width_v"] == expected
    assert figures["error_pct"] == pytest.approx(100 * max(near, far) / 0.18, rel=0.03)


def test_inverting_output():
    a = 0.2
    rising = window.measure(record(lambda x, y: 1.65 + 0.5 * x * y * (1 - a * x ** 2)))
    falling = window.measure(record(lambda x, y: 1.65 - 0.5 * x * y * (1 - a * x ** 2)))
    assert rising["width_v"] == falling["width_v"] == 1.2
    assert falling["fs_mv"] == pytest.approx(rising["fs_mv"], rel=1e-9)
    assert falling["m_per_v"] == pytest.approx(-rising["m_per_v"], rel=1e-9)
    assert falling["error_pct"] == pytest.approx(rising["error_pct"], rel=1e-9)


@pytest.mark.parametrize("ratio, factor, expected", [
    (4, 0.995, 1.2),
    (4, 1.005, 1.1),
    (-4, 0.995, 1.2),
    (2, 0.995, 1.2),
    (2, 1.005, 1.1),
])
def test_compressive_load(ratio, factor, expected):
    # At ratio 4 and 0.995 the fitted out4 full scale is 4 * 0.9783 of one multiplier. A bound
    # from the out4 fit would fail the 0.6 V square and give 1.1 V, one from out1 alone 1.0 V.
    b = factor * load_edge(0.6, abs(ratio))
    figures = window.measure(record(out4=lambda x, y: 1.2 + ratio * 0.5 * x * y * (1 - b * (x * y) ** 2)))
    assert figures["width4_v"] == expected
    assert figures["width_v"] == 1.6
    assert figures["m4_per_v"] == pytest.approx(ratio * 0.5 * (1 - b * SPREAD ** 2), rel=1e-9)
    assert figures["error4_pct"] == pytest.approx(100 * factor * 0.03, rel=1e-9)


def test_one_multiplier_only():
    figures = window.measure(record())
    assert "width4_v" not in figures
    assert "m4_per_v" not in figures
    assert "error4_pct" not in figures


def test_hand_comparison(tmp_path):
    # out = M x y + c x^3 y with M = -0.5 /V and c = -0.056 /V^3, all figures by hand.
    # Fitted gain M + c S = -0.5 - 0.056 * 0.2335 = -0.513076 /V, and V0 = 0 since x y and x^3 y sum to zero.
    # Full scale 0.513076 * 0.36 = 0.18470736 V, bound 3 % of it = 5.5412208 mV.
    # Error c x y (x^2 - S), worst at the corner of each square:
    #   0.65 V: 0.056 * 0.65 * 0.65 * (0.4225 - 0.2335) = 4.47174 mV, inside
    #   0.70 V: 0.056 * 0.7 * 0.7 * (0.49 - 0.2335) = 7.03836 mV, outside, so the width is 1.3 V.
    # Worst error on +/- 0.6 V: 0.056 * 0.36 * 0.1265 = 2.55024 mV, 1.380692 % of full scale.
    data = record(lambda x, y: -0.5 * x * y - 0.056 * x ** 3 * y)
    figures = window.measure_record(write(tmp_path / "window.txt", data))
    assert figures["m_per_v"] == pytest.approx(-0.513076, rel=1e-9)
    assert figures["v0_v"] == pytest.approx(0, abs=1e-12)
    assert figures["fs_mv"] == pytest.approx(184.70736, rel=1e-9)
    assert figures["width_v"] == 1.3
    assert figures["error_pct"] == pytest.approx(1.380692, rel=1e-6)


def test_float_noise_on_the_grid():
    data = record()
    data["x"] = data["x"] + 5e-7 * numpy.sin(numpy.arange(data["x"].size))
    data["y"] = data["y"] + 1e-16
    assert window.measure(data)["width_v"] == 1.6


def test_width_stops_at_the_data():
    x, y = grid()
    inside = (abs(x) <= 0.6 + 1e-9) & (abs(y) <= 0.6 + 1e-9)
    assert window.width(x[inside], y[inside], numpy.zeros(inside.sum()), 1e-3) == 1.2


def test_width_of_a_failing_centre():
    x, y = grid()
    error = numpy.where((x == 0) & (y == 0), 0.01, 0.0)
    assert window.width(x, y, error, 0.005) == 0


def test_width_with_a_nan_error_fails():
    x, y = grid()
    error = numpy.where((x == 0.8) & (y == 0.8), numpy.nan, 0.0)
    with pytest.raises(MeasurementError, match="not finite"):
        window.width(x, y, error, 0.005)


# BROKEN RECORDS

def broken(tmp_path, kind):
    path = tmp_path / "window.txt"
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_text("")
        return path
    data = record(out4=lambda x, y: 1.65 + 2 * x * y)
    if kind == "no out1":
        del data["out1"]
    elif kind == "no y":
        del data["y"]
    elif kind == "no scale":
        del data["v-sweep"]
    elif kind == "flat out1":
        data["out1"] = numpy.full(data["x"].size, 1.65)
    elif kind == "flat out4":
        data["out4"] = numpy.full(data["x"].size, 1.65)
    elif kind == "dropped":
        data = {name: numpy.delete(values, 500) for name, values in data.items()}
    elif kind == "duplicate":
        data = {name: numpy.append(values, values[500]) for name, values in data.items()}
    elif kind == "off grid":
        data["x"][500] += 0.01
    elif kind == "past the edge":
        data = {name: numpy.append(values, 0.85 if name in ("x", "v-sweep") else 0.0)
                for name, values in data.items()}
    write(path, data)
    lines = path.read_text().splitlines()
    if kind == "garbled":
        lines[300] = lines[300].replace("e", "x", 1)
    elif kind == "field count":
        lines[300] = lines[300].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    return path


KINDS = {
    "missing": "cannot read",
    "empty": "empty file",
    "no out1": "no out1 column",
    "no y": "no y column",
    "no scale": "no v-sweep column",
    "flat out1": "out1 has a full scale",
    "flat out4": "out4 has a full scale",
    "garbled": "not a number",
    "field count": "fields",
    "dropped": "grid points missing",
    "duplicate": "appears 2 times",
    "off grid": "off the grid",
    "past the edge": "off the grid",
}


@pytest.mark.parametrize("kind", KINDS)
def test_broken_record_fails(tmp_path, kind):
    path = broken(tmp_path, kind)
    with pytest.raises(MeasurementError, match="window.txt") as raised:
        window.measure_record(path)
    assert KINDS[kind] in str(raised.value)


# COMMAND LINE

def test_main_on_good_record(capsys):
    # good.cir: out1 = 1.65 - 0.5 x y (1 - 0.2 x^2), out4 = 1.65 - 2 p (1 - 0.3 p^2) with p = x y
    assert window.main([str(CASES / "good.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "width_v = 1.2",
        "fs_mv = 171.594",
        "m_per_v = -0.47665",
        "v0_v = 1.65",
        "error_pct = 2.65394",
        "width4_v = 1.2",
        "m4_per_v = -1.96729",
        "error4_pct = 2.36267",
    ]


def test_main_without_out4(tmp_path, capsys):
    assert window.main([str(write(tmp_path / "window.txt", record()))]) == 0
    output = capsys.readouterr().out
    assert "width_v = 1.6" in output
    assert "width4_v" not in output


@pytest.mark.parametrize("kind", KINDS)
def test_main_on_broken_record(tmp_path, capsys, kind):
    assert window.main([str(broken(tmp_path, kind))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and "window.txt" in output.err
    assert len(output.err.splitlines()) == 1


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write(tmp_path / "window.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main([]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "width_v = 1.6"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert window.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
