import pathlib

import numpy
import pytest

from jamloom.analysis import droop
from jamloom.analysis.droop import MeasurementError
from simulate import write

CASES = pathlib.Path(__file__).parent / "cases" / "droop"
NAMES = ["105_lo", "105_hi", "165_lo", "165_hi", "225_lo", "225_hi"]
LEVELS = [1.05, 1.05, 1.65, 1.65, 2.25, 2.25]
OPENED = 5.005e-6


# RECORDS

def record(changes_mv, end=120e-6, step=None, span=100e-6):
    """Linear droop of each case by its change over span from the opening."""
    # Uneven steps, with the corners of the strobe and the opening as samples
    time = end * numpy.linspace(0, 1, 1501) ** 1.5
    time = numpy.unique(numpy.concatenate([time, [5e-6, OPENED, 5.01e-6]]))
    data = {"time": time, "v(st)": numpy.interp(time, [0, 5e-6, 5.01e-6, end], [3.3, 3.3, 0, 0])}
    for name, level, change in zip(NAMES, LEVELS, changes_mv):
        pix = level + 1e-3 * change / span * numpy.maximum(time - OPENED, 0)
        if step is not None:
            pix = pix + numpy.where(time >= step, 0.05, 0)
        data[f"v(pix_{name})"] = pix
    return data


# FIGURE

@pytest.mark.parametrize("change, over", [(10.05, True), (9.95, False), (-10.05, True)])
def test_limit_edge(tmp_path, change, over):
    worst, _ = droop.measure(write(tmp_path / "droop.txt", record([1, 1, 1, change, 1, 1])))
    assert (worst > 10) == over
    assert worst == pytest.approx(abs(change), rel=1e-6)


def test_known_linear_droop(tmp_path):
    worst, cases = droop.measure(write(tmp_path / "droop.txt", record([-7.3, 2, 3, 4, 5, 6])))
    assert worst == pytest.approx(7.3, rel=1e-6)
    assert list(cases) == NAMES
    assert cases["165_lo"] == pytest.approx(3, rel=1e-6)


@pytest.mark.parametrize("changes, case", [
    ([9, 1, 2, 3, 4, 5], "105_lo"),
    ([1, 2, 3, 4, 5, 9], "225_hi"),
    ([1, 2, -9, 3, 4, 5], "165_lo"),
])
def test_worst_of_six(changes, case):
    worst, cases = droop.droop_mv(record(changes))
    assert worst == pytest.approx(9, rel=1e-6)
    assert max(cases, key=cases.get) == case


def test_window_from_opening():
    data = record([2, 2, 2, 2, 2, 2], step=3e-6)
    assert droop.open_time(data["time"], data["v(st)"]) == pytest.approx(OPENED, rel=1e-9)
    worst, _ = droop.droop_mv(data)
    assert worst == pytest.approx(2, rel=1e-6)


def test_record_of_two_rows():
    worst, cases = droop.measure(CASES / "two_rows.txt")
    assert worst == pytest.approx(15 * 100 / 300, rel=1e-6)
    assert cases == pytest.approx({"105_lo": 9 / 3, "105_hi": 3 / 3, "165_lo": 6 / 3, "165_hi": 12 / 3,
                                   "225_lo": 15 / 3, "225_hi": 6 / 3}, rel=1e-6)


def test_open_time_interpolates():
    time = numpy.array([0, 1e-6, 2e-6, 2.5e-6, 4e-6])
    strobe = numpy.array([3.3, 3.3, 2.2, 0, 3.3])
    assert droop.open_time(time, strobe) == pytest.approx(2.125e-6, rel=1e-9)


def test_open_time_needs_a_fall():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="never falls"):
        droop.open_time(time, numpy.full(11, 3.3))
    with pytest.raises(MeasurementError, match="not high"):
        droop.open_time(time, numpy.linspace(0, 3.3, 11))


# FRAME
# A frame is measured from 1 us after opening to 20 ms after it; 4 % of the 1.2 V range is 48 mV.
def frame(changes_mv, end=21e-3):
    return record(changes_mv, end=end, span=droop.FRAME - 1e-6)


@pytest.mark.parametrize("change, over", [(48.12, True), (47.88, False), (-48.12, True)])
def test_frame_at_four_percent(change, over):
    worst, cases = droop.frame_pct(frame([1, 1, 1, change, 1, 1]))
    assert (worst > 4) == over
    assert worst == pytest.approx(abs(change) / 12, rel=1e-6)
    assert cases["105_lo"] == pytest.approx(1 / 12, rel=1e-6)


@pytest.mark.parametrize("changes, case", [
    ([36, 1, 2, 3, 4, 5], "105_lo"),
    ([1, 2, 3, 4, 5, 36], "225_hi"),
])
def test_frame_worst_of_six(changes, case):
    worst, cases = droop.frame_pct(frame(changes))
    assert worst == pytest.approx(3, rel=1e-6)
    assert max(cases, key=cases.get) == case


def test_frame_record_ends_too_soon(tmp_path):
    # Opening at 5.005 us, so a record of 20 ms stops 5 us short
    path = write(tmp_path / "framehold.txt", frame([1] * 6, end=20e-3))
    with pytest.raises(MeasurementError, match="framehold.txt: the record ends at 0.02 s, before 0.020005"):
        droop.frame_figures(path)


def test_main_frame(tmp_path, capsys):
    path = write(tmp_path / "framehold.txt", frame([1, 2, 3, 4, 5, 48.12]))
    assert droop.main(["frame", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "frame_105_lo_pct = 0.0833333"
    assert lines[-2:] == ["frame_pct = 4.01", "frame_mv = 48.12"]
    assert len(lines) == 8


def test_main_frame_ends_too_soon(tmp_path, capsys):
    path = write(tmp_path / "framehold.txt", frame([1] * 6, end=20e-3))
    assert droop.main(["frame", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"error: {path}: the record ends at")


# BROKEN RECORDS

def broken(tmp_path, kind):
    path = tmp_path / "droop.txt"
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_text("")
    elif kind in ("garbled", "truncated"):
        return CASES / f"{kind}.txt"
    elif kind == "no header":
        path.write_text("0 3.3\n1e-6 3.3\n")
    elif kind == "no time":
        path.write_text("t v(st)\n0 3.3\n1e-6 3.3\n")
    elif kind == "nan":
        path.write_text("time v(st)\n0 3.3\n1e-6 nan\n")
    elif kind == "one row":
        path.write_text("time v(st)\n0 3.3\n")
    elif kind == "time backward":
        path.write_text("time v(st)\n0 3.3\n2e-6 3.3\n1e-6 3.3\n")
    elif kind == "no strobe":
        data = record([1] * 6)
        del data["v(st)"]
        write(path, data)
    elif kind == "five pix":
        data = record([1] * 6)
        del data["v(pix_225_hi)"]
        write(path, data)
    elif kind == "ends early":
        write(path, record([1] * 6, end=105e-6))
    return path


@pytest.mark.parametrize("kind", [
    "missing", "empty", "garbled", "truncated", "no header", "no time", "nan",
    "one row", "time backward", "no strobe", "five pix", "ends early",
])
def test_broken_record_fails(tmp_path, kind):
    path = broken(tmp_path, kind)
    with pytest.raises(MeasurementError, match=str(path.name)):
        droop.measure(path)


# COMMAND LINE

def test_main_on_good_record(capsys):
    assert droop.main([str(CASES / "good.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "droop_mv = 6.5"
    assert lines[3] == "droop_165_hi_mv = 6.5"
    assert len(lines) == 7


def test_main_on_garbled_record(capsys):
    assert droop.main([str(CASES / "garbled.txt")]) == 1
    output = capsys.readouterr()
    assert "droop_mv =" not in output.out
    assert output.err.startswith("error: ") and "garbled.txt" in output.err


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write(tmp_path / "droop.txt", record([1, 2, 3, 4, 5, 6]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main([]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "droop_mv = 6"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert droop.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
