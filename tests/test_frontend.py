import pathlib
import re
import tomllib

import numpy
import pytest
from simulate import ROOT, header, ngspice, value, write

from jamloom.analysis import frontend
from jamloom.analysis.records import MeasurementError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases" / "frontend"
CORNERS = ["tt", "slow", "fast", "sf_hot", "fs_cold"]


def tables(kind):
    # the locked rows and corners, and the project's own in the sign-off configuration
    found = {}
    for name in ("pe.limits.toml", "pe.toml"):
        for table in tomllib.loads((ROOT / "signoff" / name).read_text()).get(kind, []):
            found[table["name"]] = table
    return found


def rows():
    return tables("spec")


def corner(name):
    return tables("corner")[name]


def met(row, figure):
    return row.get("min", -numpy.inf) <= figure <= row.get("max", numpy.inf)


# PIXEL LEVELS

@pytest.mark.parametrize("record, row, figure, inside", [
    ("dark_2251.txt", "pix_dark", 2.251, False),
    ("dark_2249.txt", "pix_dark", 2.249, True),
    ("dark_1049.txt", "pix_dark", 1.049, False),
    ("dark_1051.txt", "pix_dark", 1.051, True),
    ("full_1049.txt", "pix_full", 1.049, False),
    ("full_1051.txt", "pix_full", 1.051, True),
    ("full_2251.txt", "pix_full", 2.251, False),
    ("full_2249.txt", "pix_full", 2.249, True),
    ("span_799.txt", "pix_span", 0.799, False),
    ("span_801.txt", "pix_span", 0.801, True),
])
def test_pixel_limit_edges(record, row, figure, inside):
    limits = rows()[row]
    measured = frontend.measure(CASES / record)[limits["figure"].split(".")[1]]
    assert measured == pytest.approx(figure, abs=1e-9)
    assert met(limits, measured) == inside


def test_read_after_the_store_and_the_select():
    # pix sits at vmid until rd1 rises; a read taken too early gives 1.65 V
    data = read_wrdata(CASES / "span_801.txt")
    assert frontend.levels(data) == pytest.approx({"pix_dark_v": 2.0, "pix_full_v": 1.199, "span_v": 0.801})
    early = frontend.levels(data, read=-0.5e-6)
    assert early["pix_dark_v"] == pytest.approx(1.65)


def test_span_keeps_its_sign():
    data = read_wrdata(CASES / "span_801.txt")
    data["v(pix_dark)"], data["v(pix_full)"] = data["v(pix_full)"], data["v(pix_dark)"]
    assert frontend.levels(data)["span_v"] == pytest.approx(-0.801)


def test_last_strobe_counts():
    # a preset strobe before the store strobe must not set the read time
    data = read_wrdata(CASES / "span_801.txt")
    time = data["time"]
    data["v(st1)"] = data["v(st1)"] + numpy.interp(time, [0, 1e-6, 1.01e-6, 2e-6, 2.01e-6, 1], [0, 0, 3.3, 3.3, 0, 0])
    assert frontend.levels(data)["span_v"] == pytest.approx(0.801)


@pytest.mark.parametrize("change, message", [
    ("no store", "st1 never rises"),
    ("store never closes", "never falls"),
    ("no read", "rd1 does not rise"),
    ("read released early", "rd1 falls"),
    ("select starts high", "rd1 starts at 3.3 V, not low"),
    ("ends early", "record ends"),
])
def test_pixel_sequence_faults(change, message):
    data = read_wrdata(CASES / "span_801.txt")
    time = data["time"]
    if change == "no store":
        data["v(st1)"] = numpy.zeros(time.size)
    elif change == "store never closes":
        data["v(st1)"] = numpy.where(time > 104e-6, 3.3, 0)
    elif change == "no read":
        data["v(rd1)"] = numpy.zeros(time.size)
    elif change == "read released early":
        data["v(rd1)"] = numpy.where((time > 106e-6) & (time < 107e-6), 3.3, 0)
    elif change == "select starts high":
        data["v(rd1)"] = numpy.full(time.size, 3.3)
    elif change == "ends early":
        data = {name: values[time < 107.5e-6] for name, values in data.items()}
    with pytest.raises(MeasurementError, match=message):
        frontend.levels(data)


# STORE DRIVE

@pytest.mark.parametrize("record, figure, inside", [("short_1001.txt", 1.001, False), ("short_999.txt", 0.999, True)])
def test_drive_limit_edge(record, figure, inside):
    figures = frontend.measure_drive(CASES / record)
    assert figures["short_mv"] == pytest.approx(figure, abs=1e-9)
    assert met(rows()["store_drive"], figures["short_mv"]) == inside


@pytest.mark.parametrize("record, worse", [("up_worse.txt", "up"), ("down_worse.txt", "down")])
def test_worse_direction_in_both_orders(record, worse):
    figures = frontend.measure_drive(CASES / record)
    other = "down" if worse == "up" else "up"
    assert figures["short_mv"] == pytest.approx(0.8, abs=1e-9)
    assert figures[f"short_{worse}_mv"] == pytest.approx(0.8, abs=1e-9)
    # that case's short copy sits above its reference, so the sign is dropped
    assert figures[f"short_{other}_mv"] == pytest.approx(0.3, abs=1e-9)


def test_close_figure_before_the_hold_node_moves():
    # the short copy keeps falling by 5 mV per us once its strobe has closed
    data = read_wrdata(CASES / "short_999.txt")
    data["hold_down_short"] = data["hold_down_short"] - 5e3 * numpy.maximum(data["time"] - 105.005e-6, 0)
    figures = frontend.drive(data)
    assert figures["short_close_mv"] == pytest.approx(0.999 - 0.075, abs=1e-6)
    assert figures["short_mv"] == pytest.approx(4.975 - 0.999, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    ("strobes apart", "not together"),
    ("no long strobe", "st_long"),
    ("no hold column", "hold_up_long"),
    ("ends early", "record ends"),
])
def test_drive_faults(change, message):
    data = read_wrdata(CASES / "short_999.txt")
    time = data["time"]
    if change == "strobes apart":
        data["v(st_long)"] = numpy.interp(time, [0, 84.995e-6, 85.005e-6, 104.5e-6, 104.51e-6, 1],
                                          [0, 0, 3.3, 3.3, 0, 0])
    elif change == "no long strobe":
        del data["v(st_long)"]
    elif change == "no hold column":
        del data["hold_up_long"]
    elif change == "ends early":
        data = {name: values[time < 105.5e-6] for name, values in data.items()}
    with pytest.raises(MeasurementError, match=message):
        frontend.drive(data)


# BROKEN RECORDS

@pytest.mark.parametrize("measure", [frontend.measure, frontend.measure_drive])
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "truncated", "no pix"])
def test_broken_record_fails(tmp_path, measure, kind):
    path = tmp_path / "record.txt"
    if kind == "empty":
        path.write_text("")
    elif kind == "garbled":
        path = CASES / "garbled.txt"
    elif kind == "truncated":
        path = CASES / "truncated_drive.txt"
    elif kind == "no pix":
        data = read_wrdata(CASES / "span_801.txt")
        del data["v(pix_full)"]
        write(path, data)
    with pytest.raises(MeasurementError, match=path.name):
        measure(path)


# COMMAND LINE

def test_main_prints_three_figures(capsys):
    assert frontend.main([str(CASES / "span_799.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == ["pix_dark_v = 2", "pix_full_v = 1.201", "span_v = 0.799"]


def test_main_drive(capsys):
    assert frontend.main(["drive", str(CASES / "down_worse.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "short_mv = 0.8" in lines
    assert "short_down_mv = 0.8" in lines and "short_up_mv = 0.3" in lines


@pytest.mark.parametrize("argv", [["garbled.txt"], ["drive", "garbled.txt"]])
def test_main_fails_on_garbled(capsys, argv):
    argv = argv[:-1] + [str(CASES / argv[-1])]
    assert frontend.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and "garbled.txt" in output.err


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "drive.txt").write_text((CASES / "short_1001.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frontend.main(["drive"]) == 0
    assert "short_mv = 1.001" in capsys.readouterr().out
    assert frontend.main([]) == 1
    assert "frontend.txt" in capsys.readouterr().err


# HAND CALCULATION
# Span from the photodiode swing and the gain of each follower in a DC run of its own.

PHOTOCURRENT = 200e-12
EXPOSURE = 100e-6
PHOTODIODE = 20e-15


def bench_level(name):
    found = re.search(rf"\b{name}=([0-9.]+)", (ROOT / "benches" / "frontend.sp").read_text())
    assert found, f"benches/frontend.sp sets no {name}"
    return float(found[1])


def pe_header(point):
    cells = "".join(f".include {ROOT / 'schematics' / cell}.spice\n" for cell in ("a2u", "frontend", "pe"))
    return f"{header(point)}\n{cells}"


def follower_gains(point, folder, swing):
    vrst, vbias, vdd = bench_level("vrst"), bench_level("vbias"), point["vdd"]

    # Front end follower, reset open
    front = "\n".join([
        "* front end follower alone",
        pe_header(point),
        f"vdd vdd 0 {vdd}",
        f"vrst vrst 0 {vrst}",
        f"vbias vbias 0 {vbias}",
        f"vinit init 0 {vdd}",
        f"vpd pd 0 {vrst}",
        "xfront vdd 0 vrst vbias init pd fe frontend",
        ".control",
        "set num_threads=1",
        f"dc vpd {vrst - swing:.6f} {vrst:.6f} {swing:.6f}",
        "let fe_low = v(fe)[0]",
        "let fe_high = v(fe)[1]",
        "let load_low = -i(vdd)[0]",
        "let load_high = -i(vdd)[1]",
        "print fe_low fe_high load_low load_high",
        ".endc",
        ".end",
    ])
    printed = ngspice(folder / "front", front)
    low, high = value(printed, "fe_low"), value(printed, "fe_high")
    load = (value(printed, "load_low"), value(printed, "load_high"))

    # Memory follower, store switch and read switch closed
    memory = "\n".join([
        "* memory follower alone",
        pe_header(point),
        f"vdd vdd 0 {vdd}",
        "ibias vbp 0 1u",
        "xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1",
        f"vst st 0 {vdd}",
        f"vrd rd 0 {vdd}",
        "vrdb rdb 0 0",
        f"vin in 0 {high}",
        "xmemory vdd 0 vbp st rd rdb in pix am2",
        ".control",
        "set num_threads=1",
        f"dc vin {low:.6f} {high:.6f} {high - low:.6f}",
        "let pix_low = v(pix)[0]",
        "let pix_high = v(pix)[1]",
        "print pix_low pix_high",
        ".endc",
        ".end",
    ])
    printed = ngspice(folder / "memory", memory)
    pix_low, pix_high = value(printed, "pix_low"), value(printed, "pix_high")
    return {"front": (high - low) / swing, "memory": (pix_high - pix_low) / (high - low), "load": load}


def bench(name, point, folder):
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    deck = f"{title}\n{pe_header(point)}\n{body}".replace("\n.end\n", f"\n.param vdd={point['vdd']}\n.end\n")
    ngspice(folder, deck)
    return folder / f"{name}.txt"


@pytest.mark.parametrize("name", CORNERS)
def test_follower_gains(tmp_path, name):
    swing = PHOTOCURRENT * EXPOSURE / PHOTODIODE
    gains = follower_gains(corner(name), tmp_path, swing)
    front, memory = gains["front"], gains["memory"]
    bright, dark = (1e6 * current for current in gains["load"])
    print(f"{name}: front end follower {front:.4f}, memory follower {memory:.4f}, "
          f"span from a {swing:.3g} V swing {swing * front * memory:.4f} V, "
          f"load {bright:.3g} uA bright and {dark:.3g} uA dark")
    # body effect of the follower on vss (design review DR11); the memory's follower is in its own well
    assert 0.78 < front < 0.88
    assert 0.95 < memory < 1.0


def test_span_against_hand_calculation(tmp_path):
    point = corner("tt")
    swing = PHOTOCURRENT * EXPOSURE / PHOTODIODE
    gains = follower_gains(point, tmp_path, swing)
    front, memory = gains["front"], gains["memory"]
    hand = swing * front * memory

    bench_span = frontend.measure(bench("frontend", point, tmp_path / "bench"))["span_v"]
    print(f"hand {hand:.4f} V from {swing:.3g} V x {front:.4f} x {memory:.4f}, bench {bench_span:.4f} V")
    assert 0.9 < bench_span / hand < 1.1


def test_benches_share_levels():
    for name in ("vrst", "vbias", "low", "high", "texpose"):
        found = [re.search(rf"\b{name}=(\S+)", (ROOT / "benches" / f"{bench}.sp").read_text()) for bench in ("frontend", "drive")]
        assert all(found) and found[0][1] == found[1][1], name


# SECOND MEASURE
# ngspice's own measure at the same instant, 1 us after both strobes close.

def second_measure(folder, name, **params):
    at = 5e-6 + 100e-6 + 1e-6
    measures = [f"meas tran {case}_{length} find v(x{case}{length}.xmemory1.hold) at={at}"
                for case in frontend.DIRECTIONS for length in ("short", "long")]
    title, body = (ROOT / "benches" / "drive.sp").read_text().split("\n", 1)
    body = body.replace("wrdata drive.txt", "\n".join(measures) + "\nwrdata drive.txt")
    point = corner(name)
    tail = "".join(f".param {key}={value}\n" for key, value in ({"vdd": point["vdd"]} | params).items())
    text = f"{title}\n{pe_header(point)}\n{body}".replace("\n.end\n", f"\n{tail}.end\n")
    printed = ngspice(folder, text)
    figures = frontend.measure_drive(folder / "drive.txt")

    second = {case: 1e3 * abs(value(printed, f"{case}_short") - value(printed, f"{case}_long"))
              for case in frontend.DIRECTIONS}
    print(f"ours {figures['short_up_mv']:.4g} and {figures['short_down_mv']:.4g} mV, "
          f"ngspice {second['up']:.4g} and {second['down']:.4g} mV")
    assert second["down"] > 0.5, f"writing down is too close to compare: {second['down']} mV"
    assert figures["short_down_mv"] == pytest.approx(second["down"], rel=0.02)
    assert figures["short_up_mv"] == pytest.approx(second["up"], abs=1e-3)


# Since the memory's follower is always biased, writing down in 1 us at sf_hot lags by about 2e-5 mV.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the 1 us figure at sf_hot lies below what ngspice's printed measure resolves")
def test_drive_against_ngspice_own_measure(tmp_path):
    second_measure(tmp_path, "sf_hot")


def test_short_strobe_drive_against_ngspice_own_measure(tmp_path):
    # A 75 ns strobe leaves writing down about 3.1 mV short at sf_hot on the 46 fF hold capacitor.
    second_measure(tmp_path, "sf_hot", tshort="75n")
