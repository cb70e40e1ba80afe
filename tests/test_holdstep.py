import math
import pathlib

import numpy
import pytest
from simulate import ROOT, bench, corner, header, ngspice, value, write

from jamloom import schematic
from jamloom.analysis import devices, holdstep
from jamloom.analysis.holdstep import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "holdstep"
LEVELS = {"105": 1.05, "165": 1.65, "225": 2.25}
OPENED = 5.005e-6


# RECORDS

def record(changes_mv, end=7e-6, offsets=(0, 0, 0), glitch=None):
    # Uneven time steps, with the corners of the 10 ns strobe fall and the glitch as samples
    time = end * numpy.linspace(0, 1, 801) ** 1.5
    time = numpy.unique(numpy.concatenate([time, [5e-6, OPENED, 5.01e-6]]))
    if glitch is not None:
        time = numpy.unique(numpy.concatenate([time, [glitch - 1e-12, glitch]]))
    data = {"time": time, "v(st)": numpy.interp(time, [0, 5e-6, 5.01e-6, end], [3.3, 3.3, 0, 0])}
    for (name, level), change, offset in zip(LEVELS.items(), changes_mv, offsets):
        pix = level + offset + 1e-3 * change * numpy.clip((time - 5e-6) / 10e-9, 0, 1)
        if glitch is not None:
            pix = pix + numpy.where(time >= glitch, 5e-3, 0)
        data[f"v(pix_{name})"] = pix
    return data


# FIGURES

def test_known_steps():
    figures = holdstep.figures(record([-17, -15, -11]))
    assert figures["step105_mv"] == pytest.approx(-17, rel=1e-9)
    assert figures["step165_mv"] == pytest.approx(-15, rel=1e-9)
    assert figures["step225_mv"] == pytest.approx(-11, rel=1e-9)
    assert figures["common_mv"] == pytest.approx(-43 / 3, rel=1e-9)
    assert figures["spread_mv"] == pytest.approx(6, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(100 * 6 / 1200, rel=1e-9)


@pytest.mark.parametrize("changes, spread", [
    ([-12, -10, -4], 8),
    ([-4, -10, -12], -8),
    ([3, 0, -5], -8),
    ([-5, 0, 3], 8),
])
def test_signs_kept_both_orders(changes, spread):
    figures = holdstep.figures(record(changes))
    for level, change in zip(LEVELS, changes):
        assert figures[f"step{level}_mv"] == pytest.approx(change, rel=1e-9, abs=1e-9)
    assert figures["spread_mv"] == pytest.approx(spread, rel=1e-9)
    assert math.copysign(1, figures["gain_error_pct"]) == math.copysign(1, spread)


def test_signs_record():
    figures = holdstep.measure(CASES / "signs.txt")
    assert figures["step105_mv"] == pytest.approx(-5, rel=1e-9)
    assert figures["step225_mv"] == pytest.approx(3, rel=1e-9)
    assert figures["spread_mv"] == pytest.approx(8, rel=1e-9)


def test_record_of_two_rows():
    figures = holdstep.measure(CASES / "two_rows.txt")
    assert figures["step105_mv"] == pytest.approx(-30 * 1.1 / 300, rel=1e-6)
    assert figures["step165_mv"] == pytest.approx(-12 * 1.1 / 300, rel=1e-6)
    assert figures["step225_mv"] == pytest.approx(6 * 1.1 / 300, rel=1e-6)
    assert figures["common_mv"] == pytest.approx((-30 - 12 + 6) * 1.1 / 300 / 3, rel=1e-6)
    assert figures["spread_mv"] == pytest.approx(36 * 1.1 / 300, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(100 * (36 * 1.1 / 300) / (1200 + 36 * 74.9 / 300), rel=1e-6)


@pytest.mark.parametrize("glitch, counted", [
    (OPENED - holdstep.BEFORE - 10e-9, False),
    (OPENED - holdstep.BEFORE + 10e-9, True),
    (OPENED + holdstep.AFTER - 10e-9, True),
    (OPENED + holdstep.AFTER + 10e-9, False),
])
def test_window_edges(glitch, counted):
    figures = holdstep.figures(record([-10, -10, -10], glitch=glitch))
    expected = -10 + (5 if counted else 0)
    assert figures["step165_mv"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("offset, held", [(9.9e-3, True), (10.1e-3, False), (-10.1e-3, False)])
def test_held_level_near_target(offset, held):
    data = record([-10, -10, -10], offsets=(0, offset, 0))
    if held:
        assert holdstep.figures(data)["step165_mv"] == pytest.approx(-10, rel=1e-6)
    else:
        with pytest.raises(MeasurementError, match=r"v\(pix_165\) is"):
            holdstep.figures(data)


def test_swapped_columns_fail():
    data = record([-17, -15, -11])
    data["v(pix_105)"], data["v(pix_225)"] = data["v(pix_225)"], data["v(pix_105)"]
    with pytest.raises(MeasurementError, match="not 1.05 V"):
        holdstep.figures(data)


def test_strobe_rising_again_fails():
    data = record([-10, -10, -10])
    data["v(st)"] = numpy.where(data["time"] > OPENED + 0.5e-6, 3.3, data["v(st)"])
    with pytest.raises(MeasurementError, match="high again"):
        holdstep.figures(data)


# BROKEN RECORDS

def broken(tmp_path, kind):
    path = tmp_path / "holdstep.txt"
    if kind == "missing":
        return path
    if kind in ("garbled", "never_falls", "no_pix_165"):
        return CASES / f"{kind}.txt"
    if kind == "empty":
        path.write_text("")
    elif kind == "no header":
        path.write_text("0 3.3\n1e-6 3.3\n")
    elif kind == "nan":
        path.write_text("time v(st)\n0 3.3\n1e-6 nan\n")
    elif kind == "no strobe":
        data = record([-10] * 3)
        del data["v(st)"]
        write(path, data)
    elif kind == "ends early":
        write(path, record([-10] * 3, end=OPENED + holdstep.AFTER - 1e-9))
    elif kind == "starts late":
        data = record([-10] * 3)
        keep = data["time"] > OPENED - holdstep.BEFORE + 1e-9
        write(path, {name: values[keep] for name, values in data.items()})
    return path


@pytest.mark.parametrize("kind", [
    "missing", "empty", "garbled", "no header", "nan", "no strobe", "no_pix_165", "never_falls",
    "ends early", "starts late",
])
def test_broken_record_fails(tmp_path, kind):
    path = broken(tmp_path, kind)
    with pytest.raises(MeasurementError, match=str(path.name)):
        holdstep.measure(path)


def test_broken_record_messages():
    with pytest.raises(MeasurementError, match=r"no v\(pix_165\) column"):
        holdstep.measure(CASES / "no_pix_165.txt")
    with pytest.raises(MeasurementError, match="never falls"):
        holdstep.measure(CASES / "never_falls.txt")


# COMMAND LINE

def test_main_on_good_record(capsys):
    assert holdstep.main([str(CASES / "good.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "step105_mv = -17.8",
        "step165_mv = -14.2",
        "step225_mv = -10.8",
        "common_mv = -14.2667",
        "spread_mv = 7",
        "gain_error_pct = 0.583333",
    ]


@pytest.mark.parametrize("name", ["garbled.txt", "never_falls.txt", "no_pix_165.txt"])
def test_main_on_broken_record(capsys, name):
    assert holdstep.main([str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and name in output.err


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write(tmp_path / "holdstep.txt", record([-3, -2, -1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert holdstep.main([]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "step105_mv = -3"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert holdstep.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# HAND CALCULATION

# strobe fall of the bench, and the frequency of the small-signal runs
FALL = 10e-9
FREQUENCY = 100e3


def capacitances(point, folder, w, l, stored):
    """Store switch from gate to its joined source and drain: on at vdd, off at 0 V, by AC runs."""
    biases = {"on": (point["vdd"], 0), "off": (0, 0)} | {f"off{level}": (0, stored[level]) for level in stored}
    lines = [
        "* store switch, gate against source and drain",
        header(point),
        f"xswitch channel gate channel 0 sg13_hv_nmos w={w:g}u l={l:g}u ng=1",
        "vchannel channel 0 0",
        "vgate gate 0 0 ac 1",
        ".control",
        "set num_threads=1",
    ]
    for name, (gate, channel) in biases.items():
        lines += [
            f"alter vgate dc = {gate}",
            f"alter vchannel dc = {channel}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c_{name} = abs(imag(i(vchannel))) / (2 * pi * {FREQUENCY:g})",
            f"print c_{name}",
        ]
    printed = ngspice(folder, "\n".join(lines + [".endc", ".end", ""]))
    return {name: value(printed, f"c_{name}") for name in biases}


def hold_node(point, folder, stored):
    """Capacitance of the hold node and the follower's gain to pix, in the hold state, by AC runs."""
    # The memory is copied with its hold node as a port, so a source can set and drive it.
    text = (ROOT / "schematics" / "am2.spice").read_text()
    probe = text.replace(".subckt am2 vdd vss vbp st rd rdb in pix",
                         ".subckt am2probe vdd vss vbp st rd rdb in pix hold").replace(".ends am2", ".ends am2probe")
    assert probe.count("am2probe") == 2, "the am2 subcircuit line has changed"
    lines = [
        "* hold node of am2",
        header(point),
        probe,
        f"vdd vdd 0 {point['vdd']}",
        "vss vss 0 0",
        "ibias vbp 0 1u",
        "xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1",
        "vst st 0 0",
        f"vrd rd 0 {point['vdd']}",
        "vrdb rdb 0 0",
        "vin in 0 0",
        "vhold hold 0 0 ac 1",
        "xmemory vdd vss vbp st rd rdb in pix hold am2probe",
        "cload pix 0 20f",
        ".control",
        "set num_threads=1",
    ]
    for level, stored_level in stored.items():
        lines += [
            f"alter vhold dc = {stored_level}",
            f"alter vin dc = {stored_level}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c_{level} = abs(imag(i(vhold))) / (2 * pi * {FREQUENCY:g})",
            f"let gain_{level} = real(v(pix))",
            f"print c_{level} gain_{level}",
        ]
    printed = ngspice(folder, "\n".join(lines + [".endc", ".end", ""]))
    return ({level: value(printed, f"c_{level}") for level in stored},
            {level: value(printed, f"gain_{level}") for level in stored})


def test_step_against_switch_charge_hand_calculation(tmp_path):
    point = corner("tt")
    vdd = point["vdd"]
    switch = schematic.read(ROOT / "schematics" / "am2.spice", "am2").device("xstore")
    w, l = switch.size("w"), switch.size("l")

    # BENCH ON THE SCHEMATIC
    printed = bench("holdstep", point, tmp_path / "bench", tfall="10n")
    figures = holdstep.measure(tmp_path / "bench" / "holdstep.txt")
    stored = {level: value(printed, f"store{level}") for level in LEVELS}

    # SWITCH AND NODE FROM THE KIT MODELS
    gate = capacitances(point, tmp_path / "gate", w, l, stored)
    channel = gate["on"] - gate["off"]
    device = devices.extract("sg13_hv_nmos", w, l, "tt", tmp_path / "threshold", vsb=(0.0, *stored.values()))
    threshold = dict(zip(stored, device.vt_triode[1:]))
    node, gain = hold_node(point, tmp_path / "node", stored)
    print(f"Cox {1e15 * channel / (w * l):.4g} fF/um2, beta {1e6 * device.beta:.4g} uA/V2")

    # HAND FIGURES
    # Half the channel charge reaches the hold node on a fast edge. On this 10 ns edge the switch still
    # conducts for part of the fall and returns some of it to the stiff far side, so half is an upper
    # bound. The second figure integrates that return over a linear fall (Sheu and Hu's error model);
    # with the 1 um switch most of the charge returns, more the larger the overdrive.
    rate = vdd / FALL
    half, returned = {}, {}
    for level in LEVELS:
        overlap = gate[f"off{level}"] / 2
        overdrive = vdd - stored[level] - threshold[level]
        scale = 1e3 * gain[level] / node[level]
        half[level] = -scale * (channel * overdrive / 2 + overlap * vdd)
        whole = -scale * (channel * overdrive + overlap * vdd)
        steepness = device.beta / (2 * rate * node[level])
        reach = 0.5 * math.sqrt(math.pi / steepness) * math.erf(math.sqrt(steepness) * overdrive)
        returned[level] = -scale * ((channel / 2 + overlap) * reach + overlap * (vdd - overdrive))
        print(f"{level}: stored {stored[level]:.4g} V, Vt {threshold[level]:.4g} V, overdrive {overdrive:.4g} V, "
              f"W Cov {1e15 * overlap:.4g} fF, node {1e15 * node[level]:.4g} fF, gain {gain[level]:.4g}, "
              f"whole {whole:.4g} mV, half split {half[level]:.4g} mV, with return {returned[level]:.4g} mV, "
              f"bench {figures[f'step{level}_mv']:.4g} mV")

    # COMPARISON
    for level in LEVELS:
        step = figures[f"step{level}_mv"]
        assert step < 0 and half[level] < 0 and returned[level] < 0, f"{level}: a step of the wrong sign"
        assert 0 < step / half[level] <= 1.0, f"{level}: bench {step:.4g} mV, half split {half[level]:.4g} mV"
        assert 0.9 < step / returned[level] < 1.1, f"{level}: bench {step:.4g} mV, hand {returned[level]:.4g} mV"
    assert half["105"] < half["165"] < half["225"], "the half split should shrink as the level rises"
    bench_order = sorted(LEVELS, key=lambda level: figures[f"step{level}_mv"])
    assert bench_order == sorted(LEVELS, key=returned.get), "bench and hand order the three levels differently"
