import pathlib
import shutil

import numpy
import pytest

from jamloom import kit
from jamloom.analysis import devices
from jamloom.analysis.devices import Device, DeviceError

CASES = pathlib.Path(__file__).parent / "cases" / "devices"
VGS = devices.GATE_STEP * numpy.arange(round(devices.GATE_STOP / devices.GATE_STEP) + 1)

# Synthetic tails, exponential up to just below the fit windows
TAIL = 1.3 * 0.02585
JOINT = 0.18


# SYNTHETIC CURVES

def saturation_curve(k, vt, sign=1):
    # Square law from 0.18 V to 0.85 V of overdrive, an exponential tail below and half the slope above
    overdrive = VGS - vt
    law = 0.5 * k * overdrive ** 2
    tail = 0.5 * k * JOINT ** 2 * numpy.exp((overdrive - JOINT) / TAIL) + 1e-12
    bent = 0.5 * k * (0.85 ** 2 + 0.85 * (overdrive - 0.85))
    current = numpy.where(overdrive < JOINT, tail, numpy.where(overdrive > 0.85, bent, law))
    return sign * VGS, sign * current


def triode_curve(beta, vt, theta, vds=devices.TRIODE_VDS, sign=1):
    overdrive = VGS - vt
    law = devices.triode_law(VGS, beta, vt, theta, vds)
    joint = devices.triode_law(vt + JOINT, beta, vt, theta, vds)
    tail = joint * numpy.exp((overdrive - JOINT) / TAIL)
    current = numpy.where(overdrive < JOINT, tail, law)
    return sign * VGS, sign * current


# SATURATION FIT

@pytest.mark.parametrize("k, vt, sign", [
    (120e-6, 0.553, 1),
    (120e-6, 0.753, 1),
    (35e-6, 0.613, -1),
])
def test_saturation_fit_returns_k_and_vt(k, vt, sign):
    found_k, found_vt = devices.fit_saturation(*saturation_curve(k, vt, sign))
    assert found_k == pytest.approx(k, rel=0.01)
    assert found_vt == pytest.approx(sign * vt, rel=0.01)


def test_saturation_fit_leaves_out_tail_and_bend():
    vgs, current = saturation_curve(120e-6, 0.553)
    whole = numpy.polyfit(vgs[vgs > 0.45], numpy.sqrt(current[vgs > 0.45]), 1)
    assert 2 * whole[0] ** 2 < 0.9 * 120e-6
    assert devices.fit_saturation(vgs, current)[0] == pytest.approx(120e-6, rel=0.01)


@pytest.mark.parametrize("stop, fits", [(1.34, False), (1.36, True)])
def test_saturation_fit_needs_its_window(stop, fits):
    # The window ends at 0.553 + 0.8 = 1.353 V
    vgs, current = saturation_curve(120e-6, 0.553)
    kept = VGS <= stop + 1e-9
    if fits:
        assert devices.fit_saturation(vgs[kept], current[kept])[1] == pytest.approx(0.553, rel=0.01)
    else:
        with pytest.raises(DeviceError, match="short of 0.8 V"):
            devices.fit_saturation(vgs[kept], current[kept])


# TRIODE FIT

@pytest.mark.parametrize("beta, vt, theta, sign", [
    (200e-6, 0.64, 0.18, 1),
    (200e-6, 0.84, 0.18, 1),
    (55e-6, 0.70, 0.23, -1),
])
def test_triode_fit_returns_beta_vt_theta(beta, vt, theta, sign):
    vgs, current = triode_curve(beta, vt, theta, sign=sign)
    found_beta, found_vt, found_theta = devices.fit_triode(vgs, current, sign * devices.TRIODE_VDS)
    assert found_beta == pytest.approx(beta, rel=0.02)
    assert found_vt == pytest.approx(sign * vt, rel=0.02)
    assert found_theta == pytest.approx(theta, rel=0.05)


@pytest.mark.parametrize("vt, fits", [(1.49, True), (1.51, False)])
def test_triode_fit_needs_one_volt_of_overdrive(vt, fits):
    vgs, current = triode_curve(200e-6, vt, 0.18)
    if fits:
        assert devices.fit_triode(vgs, current, devices.TRIODE_VDS)[1] == pytest.approx(vt, rel=0.02)
    else:
        with pytest.raises(DeviceError, match="short of 1 V"):
            devices.fit_triode(vgs, current, devices.TRIODE_VDS)


# BROKEN CURVES

def test_fits_refuse_mixed_signs():
    vgs, current = saturation_curve(120e-6, 0.553)
    with pytest.raises(DeviceError, match="opposite sign"):
        devices.fit_saturation(vgs, -current)
    with pytest.raises(DeviceError, match="opposite sign"):
        devices.fit_saturation(-vgs, current)
    vgs, current = triode_curve(200e-6, 0.64, 0.18)
    with pytest.raises(DeviceError, match="sign of vgs"):
        devices.fit_triode(vgs, current, -devices.TRIODE_VDS)


@pytest.mark.parametrize("kind", ["short id", "nan", "backward", "flat", "few points"])
def test_fits_refuse_broken_curves(kind):
    vgs, current = saturation_curve(120e-6, 0.553)
    if kind == "short id":
        current = current[:-1]
    elif kind == "nan":
        current = current.copy()
        current[100] = numpy.nan
    elif kind == "backward":
        vgs = vgs.copy()
        vgs[100] = vgs[98]
    elif kind == "flat":
        current = numpy.full_like(current, 1e-6)
    elif kind == "few points":
        vgs, current = vgs[:5], current[:5]
    with pytest.raises(DeviceError):
        devices.fit_saturation(vgs, current)
    with pytest.raises(DeviceError):
        devices.fit_triode(vgs, current, devices.TRIODE_VDS)


# BODY SLOPE AND DEVICE

@pytest.mark.parametrize("vsb", [(0, 0.1, 0.2, 0.4), (0.4, 0.2, 0.1, 0)])
def test_body_slope_either_order(vsb):
    thresholds = [0.66 + 0.27 * value for value in vsb]
    assert devices.body_slope(vsb, thresholds) == pytest.approx(0.27, rel=1e-9)
    signed = [-value for value in thresholds]
    assert devices.body_slope([-value for value in vsb], signed) == pytest.approx(0.27, rel=1e-9)


def test_body_slope_needs_two_values():
    with pytest.raises(DeviceError):
        devices.body_slope([0.2], [0.7])
    with pytest.raises(DeviceError):
        devices.body_slope([0.2, 0.2], [0.7, 0.8])


def figures(**change):
    values = dict(device="sg13_hv_nmos", w=0.5, l=5.0, corner="tt", process="tt", temp=27.0, k=10e-6, vt=0.58,
                  beta=16e-6, theta=0.09, vsb=(0.0, 0.4), vt_triode=(0.67, 0.78), body_slope=0.275)
    return Device(**(values | change))


@pytest.mark.parametrize("w, l, ratio", [(0.5, 5.0, 10), (5.0, 0.5, 0.1)])
def test_per_square_figures(w, l, ratio):
    device = figures(w=w, l=l)
    assert device.k_prime == pytest.approx(10e-6 * ratio, rel=1e-12)
    assert device.beta_prime == pytest.approx(16e-6 * ratio, rel=1e-12)
    assert device.figures()["kprime_ua_v2"] == pytest.approx(10 * ratio, rel=1e-12)


def test_fit_builds_device_from_curves():
    vsb = (0.0, 0.1, 0.2, 0.4)
    curves = {
        "saturation": saturation_curve(30e-6, 0.62, -1),
        "triode": {value: triode_curve(56e-6, 0.68 + 0.44 * value, 0.23, sign=-1) for value in vsb},
    }
    device = devices.fit("sg13_hv_pmos", 2.0, 1.0, "slow", curves)
    assert (device.corner, device.process, device.temp, device.polarity) == ("slow", "ss", 85.0, -1)
    assert device.k == pytest.approx(30e-6, rel=0.01)
    assert device.vt == pytest.approx(0.62, rel=0.01)
    assert device.beta == pytest.approx(56e-6, rel=0.02)
    assert device.k_prime == pytest.approx(15e-6, rel=0.01)
    assert device.vt_triode == pytest.approx([0.68, 0.724, 0.768, 0.856], rel=0.02)
    assert device.body_slope == pytest.approx(0.44, rel=0.02)


# ARGUMENTS

def test_unknown_device_fails_before_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "run", lambda *arguments: pytest.fail("ngspice ran"))
    with pytest.raises(DeviceError, match="nokit"):
        devices.extract("nokit", 1, 1, "tt", tmp_path / "run")
    with pytest.raises(DeviceError, match="cap_cmim"):
        devices.extract("cap_cmim", 1, 1, "tt", tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("name", ["w", "l"])
def test_size_range_of_the_kit(device, name):
    low, high = kit.limits(device)[name]
    size = {"w": 1.0, "l": 1.0}
    for value, inside in [(low, True), (high, True), (low - 0.01, False), (high + 0.01, False)]:
        size[name] = value
        if inside:
            devices.check(device, size["w"], size["l"], "tt")
        else:
            with pytest.raises(DeviceError, match="outside the kit's range"):
                devices.check(device, size["w"], size["l"], "tt")


def test_corners_of_the_limits():
    assert devices.corner_point("tt") == {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 3.3}
    assert devices.corner_point("slow") == {"name": "slow", "process": "ss", "temp": 85.0, "vdd": 3.0}
    assert devices.corner_point("fast") == {"name": "fast", "process": "ff", "temp": -40.0, "vdd": 3.6}
    assert devices.corner_point({"process": "ss", "temp": -40}) == {"name": "ss_-40c", "process": "ss",
                                                                     "temp": -40.0, "vdd": None}


@pytest.mark.parametrize("corner, message", [
    ("nominal", "unknown corner"),
    ({"process": "nokit", "temp": 27}, "unknown process"),
    ({"process": "ss"}, "not a number"),
    ({"process": "ss", "temp": "hot"}, "not a number"),
    (("ss", 85), "a name or a dict"),
])
def test_unknown_corner_fails(tmp_path, monkeypatch, corner, message):
    monkeypatch.setattr(devices, "run", lambda *arguments: pytest.fail("ngspice ran"))
    with pytest.raises(DeviceError, match=message):
        devices.extract("sg13_hv_nmos", 1, 1, corner, tmp_path)


@pytest.mark.parametrize("vsb", [(0.1, 0.2), (0, -0.1), (0,), (0, 0.2, 0.2)])
def test_vsb_list_fails(vsb):
    with pytest.raises(DeviceError, match="Vsb list"):
        devices.check("sg13_hv_nmos", 1, 1, "tt", vsb)


def test_size_in_um_only():
    with pytest.raises(DeviceError, match="not a size in um"):
        devices.check("sg13_hv_nmos", "1u", 1, "tt")


# DECK

def test_deck_of_the_slow_nmos():
    deck = devices.deck("sg13_hv_nmos", 0.5, 5, "slow")
    lines = deck.splitlines()
    for line in [".lib cornerMOShv.lib mos_ss", ".temp 85", "X1 d g s b sg13_hv_nmos w=0.5u l=5u ng=1",
                 "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "dc vg 0 2.5 0.01",
                 "alter vs dc = 0.4", "wrdata triode_3.txt vgs vds vsb id"]:
        assert line in lines
    assert lines.index("alter vd dc = 1.5") < lines.index("wrdata saturation.txt vgs vds vsb id")


def test_deck_of_the_pmos_is_mirrored():
    lines = devices.deck("sg13_hv_pmos", 1, 1, {"process": "ff", "temp": -40}).splitlines()
    for line in [".lib cornerMOShv.lib mos_ff", ".temp -40", "Vb b 0 DC 3.3", "dc vg 0 -2.5 -0.01",
                 "alter vd dc = -1.5", "alter vd dc = -0.02", "alter vs dc = 2.9"]:
        assert line in lines


# RECORDS

def test_good_record():
    vgs, current = devices.read_sweep(CASES / "saturation.txt", 1, devices.SATURATION_VDS, 0)
    assert vgs.size == 251 and vgs[-1] == pytest.approx(2.5)
    assert current[-1] > current[125] > 0


def broken(tmp_path, kind):
    path = tmp_path / "saturation.txt"
    lines = (CASES / "saturation.txt").read_text().splitlines()
    if kind == "missing":
        return path
    if kind in ("garbled", "missing_column"):
        return CASES / f"{kind}.txt"
    if kind == "empty":
        path.write_text("")
    elif kind == "truncated":
        path.write_text("\n".join(lines[:200]) + "\n")
    elif kind == "short line":
        path.write_text("\n".join(lines[:100] + [lines[100].rsplit(None, 1)[0]] + lines[101:]) + "\n")
    elif kind == "infinite":
        path.write_text("\n".join(lines[:100] + [lines[100].rsplit(None, 1)[0] + " inf"] + lines[101:]) + "\n")
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "missing_column", "truncated", "short line",
                                  "infinite"])
def test_broken_record_fails(tmp_path, kind):
    path = broken(tmp_path, kind)
    with pytest.raises(DeviceError, match=path.name):
        devices.read_sweep(path, 1, devices.SATURATION_VDS, 0)


@pytest.mark.parametrize("polarity, vds, vsb, column", [
    (1, devices.SATURATION_VDS, 0.1, "vsb"),
    (1, devices.TRIODE_VDS, 0, "vds"),
    (-1, devices.SATURATION_VDS, 0, "vgs"),
])
def test_record_of_other_biases_fails(polarity, vds, vsb, column):
    with pytest.raises(DeviceError, match=f"{column} is off"):
        devices.read_sweep(CASES / "saturation.txt", polarity, vds, vsb)


# RUNS

def fake_ngspice(folder, script):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    return str(folder)


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DeviceError, match="not on PATH"):
        devices.run(tmp_path / "run", devices.deck("sg13_hv_nmos", 1, 1, "tt"))


@pytest.mark.parametrize("deck, message", [("rejected.sp", "exited with 1"), ("novector.sp", "reports an error")])
def test_deck_that_ngspice_rejects(tmp_path, deck, message):
    with pytest.raises(DeviceError, match=message):
        devices.run(tmp_path, (CASES / deck).read_text())


def test_time_out(tmp_path, monkeypatch):
    # exec, so that the kill reaches the sleeping process itself
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", f"exec {shutil.which('sleep')} 30"))
    monkeypatch.setattr(devices, "TIMEOUT", 0.5)
    with pytest.raises(DeviceError, match="within 0.5 s"):
        devices.run(tmp_path / "run", "* nothing\n.end\n")


def test_stale_record_is_not_read(tmp_path, monkeypatch):
    # A run that writes nothing must not pass on the record of an earlier run
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "saturation.txt").write_text((CASES / "saturation.txt").read_text())
    with pytest.raises(DeviceError, match="saturation.txt: cannot read"):
        devices.sweep("sg13_hv_nmos", 1, 1, "tt", tmp_path / "run")


# REAL EXTRACTION

@pytest.fixture(scope="module", params=["sg13_hv_nmos", "sg13_hv_pmos"])
def extracted(request, tmp_path_factory):
    name = request.param
    curves = devices.sweep(name, 1, 1, "tt", tmp_path_factory.mktemp(name))
    return devices.fit(name, 1, 1, "tt", curves), curves


def test_figures_are_plausible(extracted):
    device, _ = extracted
    assert 0.3 < device.vt < 1.2
    assert all(0.3 < value < 1.2 for value in device.vt_triode)
    assert 10e-6 < device.k_prime < 300e-6
    assert 10e-6 < device.beta_prime < 300e-6
    assert 0 < device.theta < 1
    assert device.body_slope > 0
    assert list(device.vt_triode) == sorted(device.vt_triode)


def test_saturation_against_simulated_current(extracted):
    # Middle of the window, 0.5 V of overdrive
    device, curves = extracted
    vgs, current = curves["saturation"]
    gate = device.vt + 0.5
    simulated = numpy.interp(gate, numpy.abs(vgs), numpy.abs(current))
    predicted = 0.5 * device.k * 0.5 ** 2
    print(f"{device.device} saturation at {gate:.3f} V: predicted {predicted:.4g} A, simulated {simulated:.4g} A")
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_triode_against_simulated_current(extracted):
    device, curves = extracted
    vgs, current = curves["triode"][0]
    simulated = numpy.interp(2.0, numpy.abs(vgs), numpy.abs(current))
    vt, vds = device.vt_triode[0], devices.TRIODE_VDS
    predicted = device.beta * (2.0 - vt - vds / 2) * vds / (1 + device.theta * (2.0 - vt))
    print(f"{device.device} triode at 2 V: predicted {predicted:.4g} A, simulated {simulated:.4g} A")
    assert predicted == pytest.approx(simulated, rel=0.03)


def test_body_slope_against_constant_current_threshold(extracted):
    # Shift of the gate voltage at 100 nA per square between Vsb = 0 and 0.4 V
    device, curves = extracted
    level = 100e-9 * device.w / device.l
    shifts = [numpy.interp(level, numpy.abs(curves["triode"][vsb][1]), numpy.abs(curves["triode"][vsb][0]))
              for vsb in (0, 0.4)]
    hand = (shifts[1] - shifts[0]) / 0.4
    print(f"{device.device} body slope: constant current {hand:.4g}, fitted {device.body_slope:.4g}")
    assert device.body_slope == pytest.approx(hand, rel=0.1)


# COMMAND LINE

def test_main_prints_figures(tmp_path, capsys):
    arguments = ["--dev", "sg13_hv_nmos", "--w", "0.5", "--l", "5", "--corner", "tt", "--folder", str(tmp_path)]
    assert devices.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed) == ["k_ua_v2", "kprime_ua_v2", "vt_v", "beta_ua_v2", "betaprime_ua_v2", "theta_per_v",
                             "vt_vsb0mv_v", "vt_vsb100mv_v", "vt_vsb200mv_v", "vt_vsb400mv_v", "body_slope"]
    assert float(printed["kprime_ua_v2"]) == pytest.approx(10 * float(printed["k_ua_v2"]), rel=1e-5)


@pytest.mark.parametrize("arguments", [
    ["--dev", "nokit", "--w", "1", "--l", "1"],
    ["--dev", "sg13_hv_nmos", "--w", "0.1", "--l", "1"],
    ["--dev", "sg13_hv_nmos", "--w", "1", "--l", "1", "--corner", "nominal"],
    ["--dev", "sg13_hv_nmos", "--w", "wide", "--l", "1"],
    ["--dev", "sg13_hv_nmos", "--l", "1"],
])
def test_main_bad_arguments(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        devices.main(arguments)
    assert stop.value.code == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1 and output.err.startswith("error: ")


def test_main_failed_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert devices.main(["--dev", "sg13_hv_pmos", "--w", "1", "--l", "1", "--folder", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.splitlines() == ["error: ngspice is not on PATH"]
