import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import curve_fit

from jamloom import kit
from jamloom.analysis.records import MeasurementError, read_wrdata

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "pe.limits.toml"

# sign of gate and drain voltages
POLARITY = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

# sections mos_* of cornerMOShv.lib
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# SWEEPS
GATE_STOP = 2.5
GATE_STEP = 0.01
SATURATION_VDS = 1.5
TRIODE_VDS = 0.02
VSB = (0.0, 0.1, 0.2, 0.4)
TIMEOUT = 120

# The PMOS body sits at the supply so that every node stays between the rails.
PMOS_BODY = 3.3

# Fit windows in V of overdrive. The triode window may stop at the sweep end, but not below TRIODE_REACH.
SATURATION_WINDOW = (0.2, 0.8)
TRIODE_WINDOW = (0.2, 1.5)
TRIODE_REACH = 1.0
WINDOW_POINTS = 10
PASSES = 20

# A window edge can flip between two neighbouring samples, so the fits stop on a small move of Vt.
SETTLED = 1e-3


class DeviceError(MeasurementError):
    pass


# DEVICE
@dataclass(frozen=True)
class Device:
    """Square-law figures of one device, size and corner, as magnitudes in SI units (w and l in um)."""

    device: str
    w: float
    l: float
    corner: str
    process: str
    temp: float
    k: float
    vt: float
    beta: float
    theta: float
    vsb: tuple
    vt_triode: tuple
    body_slope: float

    @property
    def polarity(self):
        """+1 for the NMOS, -1 for the PMOS."""
        return POLARITY[self.device]

    @property
    def k_prime(self):
        """Saturation K per square, K L / W, in A/V^2."""
        return self.k * self.l / self.w

    @property
    def beta_prime(self):
        """Triode beta per square, beta L / W, in A/V^2."""
        return self.beta * self.l / self.w

    def saturation_current(self, vgs):
        """Drain current magnitude that the saturation fit predicts at a gate-source magnitude, Vsb = 0."""
        overdrive = numpy.maximum(numpy.asarray(vgs, dtype=float) - self.vt, 0)
        return 0.5 * self.k * overdrive ** 2

    def triode_current(self, vgs, vds=TRIODE_VDS):
        """Drain current magnitude that the triode fit predicts at gate-source and drain-source magnitudes, Vsb = 0."""
        return triode_law(numpy.asarray(vgs, dtype=float), self.beta, self.vt_triode[self.vsb.index(0)],
                          self.theta, vds)

    def figures(self):
        """Named figures in printing units, in the order of the command line."""
        figures = {
            "k_ua_v2": 1e6 * self.k,
            "kprime_ua_v2": 1e6 * self.k_prime,
            "vt_v": self.vt,
            "beta_ua_v2": 1e6 * self.beta,
            "betaprime_ua_v2": 1e6 * self.beta_prime,
            "theta_per_v": self.theta,
        }
        for vsb, vt in zip(self.vsb, self.vt_triode):
            figures[f"vt_vsb{round(1e3 * vsb)}mv_v"] = vt
        figures["body_slope"] = self.body_slope
        return figures


# ARGUMENTS
def corner_point(corner):
    """Name, process and temperature of a corner, named in the limits or given as a dict."""
    if isinstance(corner, str):
        try:
            tables = tomllib.loads(LIMITS.read_text())["corner"]
        except (OSError, ValueError, KeyError) as error:
            raise DeviceError(f"cannot read the corners of the limits: {error}") from None
        found = [table for table in tables if table.get("name") == corner]
        if not found:
            known = ", ".join(table.get("name", "?") for table in tables)
            raise DeviceError(f"unknown corner {corner!r}; the limits name {known}")
        point = found[0]
    elif isinstance(corner, dict):
        point = corner
    else:
        raise DeviceError(f"a corner is a name or a dict with process and temp, not {corner!r}")

    process, temp = point.get("process"), point.get("temp")
    if process not in PROCESSES:
        raise DeviceError(f"unknown process {process!r}; the kit's MOS corners are {', '.join(PROCESSES)}")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise DeviceError(f"corner temperature {temp!r} is not a number")
    name = point.get("name", f"{process}_{temp:g}c")
    return {"name": name, "process": process, "temp": float(temp), "vdd": point.get("vdd")}


def check(device, w, l, corner, vsb=VSB):
    """Reject an unknown device, a size outside the kit's range, an unknown corner or a bad Vsb list."""
    if device not in POLARITY:
        raise DeviceError(f"unknown device {device!r}; extraction covers {', '.join(POLARITY)}")
    try:
        ranges = kit.limits(device)
    except kit.KitError as error:
        raise DeviceError(str(error)) from None
    for name, value in (("w", w), ("l", l)):
        low, high = ranges[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DeviceError(f"{device} {name} = {value!r} is not a size in um")
        if not low <= value <= high:
            raise DeviceError(f"{device} {name} = {value:g} um is outside the kit's range {low:g} to {high:g} um")

    if len(vsb) < 2 or len(set(vsb)) != len(vsb):
        raise DeviceError(f"Vsb list {list(vsb)} needs two or more distinct values")
    if 0 not in vsb or min(vsb) < 0:
        raise DeviceError(f"Vsb list {list(vsb)} needs 0 and no negative value; give magnitudes")
    return corner_point(corner)


# DECK
def sweeps(vsb=VSB):
    """Record name, Vds and Vsb magnitudes of each gate sweep, saturation first."""
    rows = [("saturation.txt", SATURATION_VDS, 0.0)]
    rows += [(f"triode_{index}.txt", TRIODE_VDS, value) for index, value in enumerate(vsb)]
    return rows


def deck(device, w, l, corner, vsb=VSB):
    """ngspice deck of one device instance with every gate sweep, each written by wrdata."""
    point = corner_point(corner)
    sign = POLARITY[device]
    body = 0.0 if sign > 0 else PMOS_BODY
    lines = [
        f"* {device} w={w:g}u l={l:g}u at {point['name']}",
        f".lib cornerMOShv.lib mos_{point['process']}",
        f".temp {point['temp']:g}",
        f"X1 d g s b {device} w={w:g}u l={l:g}u ng=1",
        f"Vb b 0 DC {body:g}",
        f"Vs s 0 DC {body:g}",
        "Vg g s DC 0",
        f"Vd d s DC {sign * SATURATION_VDS:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # Gate and drain sources hang on the source node, so moving it keeps Vgs and Vds.
    for record, vds, source in sweeps(vsb):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            f"alter vs dc = {body + sign * source:g}",
            f"dc vg 0 {sign * GATE_STOP:g} {sign * GATE_STEP:g}",
            "let vgs = v(g) - v(s)",
            "let vds = v(d) - v(s)",
            "let vsb = v(s) - v(b)",
            "let id = -i(vd)",
            f"wrdata {record} vgs vds vsb id",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def run(folder, text, name="device.sp"):
    """Run a deck with ngspice -b in folder and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    except kit.KitError as error:
        raise DeviceError(str(error)) from None
    except OSError as error:
        raise DeviceError(f"cannot copy the kit's .spiceinit: {error}") from None
    (folder / name).write_text(text)

    environment = os.environ | {"PDK": kit.KIT, "OPENBLAS_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"ngspice did not finish {folder / name} within {TIMEOUT} s") from None

    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise DeviceError(f"ngspice exited with {done.returncode} on {folder / name}: {telling_line(output)}")
    if "Error" in output:
        raise DeviceError(f"ngspice reports an error on {folder / name}: {telling_line(output)}")
    return output


def telling_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or ["no output"])[0]


# RECORDS
def read_sweep(path, polarity, vds, vsb):
    """Signed Vgs and drain current of one sweep record, checked against the bias magnitudes that wrote it."""
    try:
        columns = read_wrdata(path, scale="v-sweep")
    except MeasurementError as error:
        raise DeviceError(str(error)) from None
    missing = [name for name in ("vgs", "vds", "vsb", "id") if name not in columns]
    if missing:
        raise DeviceError(f"{path}: no {' or '.join(missing)} column")

    # Biases of the sweep
    steps = round(GATE_STOP / GATE_STEP) + 1
    if len(columns["vgs"]) != steps:
        raise DeviceError(f"{path}: {len(columns['vgs'])} rows, the gate sweep has {steps}")
    expected = {"vgs": polarity * GATE_STEP * numpy.arange(steps), "vds": polarity * vds, "vsb": polarity * vsb}
    for name, values in expected.items():
        worst = float(numpy.max(numpy.abs(columns[name] - values)))
        if worst > 1e-6:
            raise DeviceError(f"{path}: {name} is off its sweep value by {worst:.3g} V")
    return columns["vgs"], columns["id"]


def sweep(device, w, l, corner, folder, vsb=VSB):
    """Run every gate sweep of one device and return signed (vgs, id) for saturation and each Vsb."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    records = sweeps(vsb)

    # Clear old records so that a failed run cannot pass on a stale one.
    for record, _, _ in records:
        (folder / record).unlink(missing_ok=True)
    run(folder, deck(device, w, l, corner, vsb))

    sign = POLARITY[device]
    curves = [read_sweep(folder / record, sign, vds, source) for record, vds, source in records]
    return {"saturation": curves[0], "triode": dict(zip(vsb, curves[1:]))}


# FITS
def magnitudes(vgs, current, name):
    vgs = numpy.asarray(vgs, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise DeviceError(f"{name}: vgs and id differ in shape")
    if vgs.size < WINDOW_POINTS or not numpy.all(numpy.isfinite(vgs)) or not numpy.all(numpy.isfinite(current)):
        raise DeviceError(f"{name}: {vgs.size} points or values that are not finite")
    sign = 1 if vgs[-1] > 0 else -1
    if numpy.any(numpy.diff(sign * vgs) <= 0):
        raise DeviceError(f"{name}: vgs does not move away from 0 in every step")
    if numpy.any(sign * current < -1e-12):
        raise DeviceError(f"{name}: id has the opposite sign of vgs")
    return sign * vgs, numpy.maximum(sign * current, 0), sign


def window(vgs, vt, span, name):
    low, high = vt + span[0], vt + span[1]
    inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    if inside.sum() < WINDOW_POINTS:
        raise DeviceError(f"{name}: {inside.sum()} points from {low:.3g} to {high:.3g} V")
    return inside


def reaches(vgs, vt, reach, name):
    if vgs[-1] < vt + reach - 1e-9:
        raise DeviceError(f"{name}: the sweep ends at {vgs[-1]:.3g} V, short of {reach:g} V of overdrive "
                          f"over Vt = {vt:.3g} V")


def steepest(vgs, values):
    """Gate voltage where the tangent at the steepest slope meets zero."""
    slope = numpy.gradient(values, vgs)
    peak = int(numpy.argmax(slope))
    if slope[peak] <= 0:
        raise DeviceError("the curve never rises")
    return vgs[peak] - values[peak] / slope[peak], slope[peak]


def fit_saturation(vgs, id):
    """K (A/V^2) and Vt (V, signed like vgs) of Id = (K/2)(Vgs - Vt)^2 from 0.2 to 0.8 V of overdrive."""
    vgs, current, sign = magnitudes(vgs, id, "saturation fit")
    root = numpy.sqrt(current)

    # Tangent of sqrt(Id), then the window by overdrive
    vt, _ = steepest(vgs, root)
    for _ in range(PASSES):
        inside = window(vgs, vt, SATURATION_WINDOW, "saturation fit")
        slope, intercept = numpy.polyfit(vgs[inside], root[inside], 1)
        if slope <= 0:
            raise DeviceError("saturation fit: sqrt(Id) falls with Vgs")
        moved = abs(-intercept / slope - vt)
        vt = -intercept / slope
        if moved < SETTLED:
            break
    else:
        raise DeviceError(f"saturation fit: the window does not settle in {PASSES} passes")
    reaches(vgs, vt, SATURATION_WINDOW[1], "saturation fit")
    return float(2 * slope ** 2), float(sign * vt)


def triode_law(vgs, beta, vt, theta, vds):
    return beta * (vgs - vt - vds / 2) * vds / (1 + theta * (vgs - vt))


def fit_triode(vgs, id, vds):
    """beta (A/V^2), Vt (V, signed like vgs) and theta (1/V) of the triode law from 0.2 to 1.5 V of overdrive."""
    vgs, current, sign = magnitudes(vgs, id, "triode fit")
    if vds == 0 or (vds > 0) != (sign > 0):
        raise DeviceError(f"triode fit: vds = {vds:g} V does not share the sign of vgs")
    vds = abs(vds)

    # Linear extrapolation at the steepest point
    vt, slope = steepest(vgs, current)
    vt -= vds / 2
    guess = (slope / vds, vt, 0.1)
    for _ in range(PASSES):
        inside = window(vgs, vt, TRIODE_WINDOW, "triode fit")

        # Scaled to the largest current so that the solver sees numbers near one
        scale = current[inside].max()

        def law(gate, beta, threshold, theta):
            return triode_law(gate, beta, threshold, theta, vds) / scale

        try:
            found, _ = curve_fit(law, vgs[inside], current[inside] / scale, p0=guess, maxfev=10000)
        except (RuntimeError, ValueError) as error:
            raise DeviceError(f"triode fit: no convergence: {error}") from None
        guess = found
        moved = abs(found[1] - vt)
        vt = found[1]
        if moved < SETTLED:
            break
    else:
        raise DeviceError(f"triode fit: the window does not settle in {PASSES} passes")

    beta, vt, theta = (float(value) for value in guess)
    reaches(vgs, vt, TRIODE_REACH, "triode fit")
    if beta <= 0:
        raise DeviceError(f"triode fit: beta = {beta:.3g} A/V^2")
    return beta, sign * vt, theta


def body_slope(vsb, vt):
    """Slope of a straight line through threshold magnitudes against Vsb magnitudes."""
    vsb = numpy.abs(numpy.asarray(vsb, dtype=float))
    vt = numpy.abs(numpy.asarray(vt, dtype=float))
    if vsb.size < 2 or vsb.shape != vt.shape or numpy.ptp(vsb) == 0:
        raise DeviceError("the body slope needs thresholds at two or more Vsb values")
    return float(numpy.polyfit(vsb, vt, 1)[0])


def fit(device, w, l, corner, curves):
    """Device figures from the curves that sweep() returns."""
    point = corner_point(corner)
    k, vt = fit_saturation(*curves["saturation"])
    sign = POLARITY[device]
    triode = {}
    for vsb, (vgs, current) in curves["triode"].items():
        try:
            triode[vsb] = fit_triode(vgs, current, sign * TRIODE_VDS)
        except DeviceError as error:
            raise DeviceError(f"Vsb = {vsb:g} V: {error}") from None
    if 0 not in triode:
        raise DeviceError("no triode sweep at Vsb = 0")
    beta, _, theta = triode[0]

    vsb = tuple(sorted(triode))
    thresholds = tuple(abs(triode[value][1]) for value in vsb)
    return Device(device=device, w=w, l=l, corner=point["name"], process=point["process"], temp=point["temp"],
                  k=k, vt=abs(vt), beta=beta, theta=theta, vsb=vsb, vt_triode=thresholds,
                  body_slope=body_slope(vsb, thresholds))


def extract(dev, w, l, corner, folder, vsb=VSB):
    """Square-law figures of one kit device of w by l um at a corner, from ngspice runs in folder."""
    check(dev, w, l, corner, vsb)
    return fit(dev, w, l, corner, sweep(dev, w, l, corner, folder, vsb))


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python -m jamloom.analysis.devices",
                    description="Square-law figures of a kit device from DC runs of ngspice.")
    parser.add_argument("--dev", required=True, help="sg13_hv_nmos or sg13_hv_pmos")
    parser.add_argument("--w", type=float, required=True, help="width in um")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--corner", default="tt", help="corner of the limits: tt, slow or fast")
    parser.add_argument("--folder", help="run folder, a temporary one if omitted")
    arguments = parser.parse_args(argv)
    try:
        check(arguments.dev, arguments.w, arguments.l, arguments.corner)
    except DeviceError as error:
        parser.error(str(error))

    try:
        if arguments.folder:
            device = extract(arguments.dev, arguments.w, arguments.l, arguments.corner, arguments.folder)
        else:
            with tempfile.TemporaryDirectory(prefix="devices_") as folder:
                device = extract(arguments.dev, arguments.w, arguments.l, arguments.corner, folder)
    except DeviceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in device.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
