import numpy
import pytest

from jamloom.analysis import store
from jamloom.analysis.records import MeasurementError
from simulate import write

# strobe corners: preset until 5 us, write from 6 us to 7 us
CORNERS = [0, 5e-6, 5.01e-6, 6e-6, 6.01e-6, 7e-6, 7.01e-6]
LEVELS = [3.3, 3.3, 0, 0, 3.3, 3.3, 0]


# RECORDS

def record(up_mv, down_mv, end=10e-6):
    time = numpy.unique(numpy.concatenate([numpy.linspace(0, end, 2001), CORNERS]))
    data = {"time": time, "v(st)": numpy.interp(time, CORNERS + [end], LEVELS + [0])}
    after = time > 7.005e-6
    data["v(pix_up_lag)"] = numpy.where(after, 2.25 - 1e-3 * up_mv, 1.05)
    data["v(pix_up_ref)"] = numpy.full(time.size, 2.25)
    data["v(pix_down_lag)"] = numpy.where(after, 1.05 + 1e-3 * down_mv, 2.25)
    data["v(pix_down_ref)"] = numpy.full(time.size, 1.05)
    return data


# FIGURE

@pytest.mark.parametrize("lag, over", [(1.05, True), (0.95, False)])
def test_limit_edge(tmp_path, lag, over):
    worst, _ = store.measure(write(tmp_path / "store.txt", record(lag, 0.1)))
    assert (worst > 1) == over
    assert worst == pytest.approx(lag, rel=1e-6)


@pytest.mark.parametrize("up, down, direction", [(0.7, 0.2, "up"), (0.2, 0.7, "down"), (-0.7, 0.2, "up")])
def test_worse_direction_in_both_orders(up, down, direction):
    worst, cases = store.lag_mv(record(up, down))
    assert worst == pytest.approx(0.7, rel=1e-6)
    assert max(cases, key=cases.get) == direction


def test_measured_after_the_last_strobe():
    # A copy still at its preset level reads the full range until the write strobe
    worst, _ = store.lag_mv(record(0.3, 0.3))
    assert worst == pytest.approx(0.3, rel=1e-6)


# BROKEN RECORDS

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="store.txt"):
        store.measure(tmp_path / "store.txt")


def test_garbled_number(tmp_path):
    path = write(tmp_path / "store.txt", record(0.1, 0.1))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError, match="not a number"):
        store.measure(path)


def test_missing_reference_column(tmp_path):
    data = record(0.1, 0.1)
    del data["v(pix_down_ref)"]
    with pytest.raises(MeasurementError, match="pix_down_ref"):
        store.measure(write(tmp_path / "store.txt", data))


def test_one_strobe_only():
    data = record(0.1, 0.1)
    data["v(st)"] = numpy.interp(data["time"], [0, 5e-6, 5.01e-6, 10e-6], [3.3, 3.3, 0, 0])
    with pytest.raises(MeasurementError, match="falls 1 times"):
        store.lag_mv(data)


def test_record_ends_too_early():
    data = record(0.1, 0.1)
    keep = data["time"] < 7.5e-6
    with pytest.raises(MeasurementError, match="record ends"):
        store.lag_mv({name: values[keep] for name, values in data.items()})


def test_main_fails_on_garbled(tmp_path, capsys):
    path = tmp_path / "store.txt"
    path.write_text("time v(st)\n0 3.3\n1e-6 x\n")
    assert store.main([str(path)]) == 1
    assert "lag_mv =" not in capsys.readouterr().out
