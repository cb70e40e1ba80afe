import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from jamloom import kit, schematic
from jamloom.analysis import settle, spectrum, window
from jamloom.analysis.devices import run as run_deck
from jamloom.analysis.records import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "study" / "attempts.toml"
LIMITS = ROOT / "signoff" / "pe.limits.toml"
BENCHES = ROOT / "benches" / "study"
MEMORY = ROOT / "schematics" / "am2.spice"

# um2 of the memory from LVS of the landed am2 (signoff run signoff/pe.toml)
MEMORY_AREA = 193.6


class StudyError(Exception):
    pass


# PLAN
def load_plan(path=PLAN, limits=LIMITS):
    try:
        plan = tomllib.loads(Path(path).read_text())
        locked = tomllib.loads(Path(limits).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the study plan or the limits: {error}") from None
    corners = {entry["name"]: entry for entry in locked["corner"]}
    corners |= {name: {"name": name} | entry for name, entry in plan.get("crossing", {}).items()}
    unknown = [name for name in plan["conditions"] if name not in corners]
    if unknown:
        raise StudyError(f"the study names unknown conditions {', '.join(unknown)}")
    rows = {entry["name"]: entry for entry in locked["spec"]}
    return plan, corners, rows


def header(point, netlist=None):
    lines = [f".lib cornerMOShv.lib mos_{point['process']}", f".temp {point['temp']}"]
    if netlist:
        lines.append(f".include {ROOT / netlist}")
    return "\n".join(lines)


def deck(bench, point, netlist=None, **params):
    """A study bench at one condition; later .param lines win."""
    try:
        title, body = (BENCHES / bench).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the bench {bench}: {error}") from None
    tail = "".join(f".param {key}={value}\n" for key, value in ({"vdd": point["vdd"]} | params).items())
    if "\n.end" not in body:
        raise StudyError(f"{bench} has no .end line")
    return f"{title}\n{header(point, netlist)}\n{body}".replace("\n.end\n", f"\n{tail}.end\n")


def simulate(folder, bench, point, netlist=None, **params):
    folder.mkdir(parents=True, exist_ok=True)
    return run_deck(folder, deck(bench, point, netlist, **params), name=bench)


# FIGURES
def grid(path, columns):
    data = read_wrdata(path, scale="v-sweep")
    missing = [name for name in ("x", "y") + tuple(columns) if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return data


def core_figures(path):
    """Current grid of a core: error in percent of full scale and the window it leaves."""
    figures = window.measure(grid(path, ["out1"]))
    return {"error_pct": figures["error_pct"], "width_v": figures["width_v"],
            "full_scale_na": 1e6 * figures["fs_mv"]}


def front_figures(path):
    """Current grid with real nodes, and the drain level delta against the replica at y = 0."""
    data = grid(path, ["out1", "out4", "deltaa", "deltab"])
    figures = window.measure(data)
    still = numpy.abs(data["y"]) < 1e-6
    if not still.any():
        raise MeasurementError(f"{path}: no point at y = 0")
    delta = max(numpy.abs(data["deltaa"][still]).max(), numpy.abs(data["deltab"][still]).max())
    return {"error_pct": figures["error_pct"], "error4_pct": figures["error4_pct"],
            "width_v": figures["width_v"], "full_scale_na": 1e6 * figures["fs_mv"],
            "delta_mv": 1e3 * float(delta)}


def output_range(path):
    """Window figures, and the output range of four multipliers over the fit square."""
    data = grid(path, ["out1", "out4"])
    figures = window.measure(data)
    square = (numpy.abs(data["x"]) <= 0.6 + 1e-6) & (numpy.abs(data["y"]) <= 0.6 + 1e-6)
    corner = square & (numpy.abs(data["x"] - 0.6) < 1e-6) & (numpy.abs(data["y"] - 0.6) < 1e-6)
    low, high = float(data["out4"][square].min()), float(data["out4"][square].max())
    final = float(data["out1"][corner][0])
    start = low if abs(final - low) > abs(final - high) else high
    return figures, {"low": low, "high": high, "start": start}


def iq_figure(output):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "iq_ua" and words[1] == "=":
            return float(words[2])
    raise MeasurementError("the iq bench printed no iq_ua")


# AREA
def device_boxes(devices):
    """Sum of the kit PCell boxes of a device list, in um2."""
    import klayout.db as db

    from jamloom.layout.draw import LIBRARY, kit_library

    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cache, total = {}, 0.0
    for device in devices:
        key = (device.model, device.params.get("w"), device.params.get("l"))
        if key not in cache:
            params = {"w": f"{device.size('w')}u", "l": f"{device.size('l')}u"}
            cell = layout.create_cell(kit.PCELLS[device.model], LIBRARY, params)
            if cell is None:
                raise StudyError(f"the kit gave no cell for {device.name}")
            box = cell.dbbox()
            cache[key] = box.width() * box.height()
        total += cache[key]
    return total


def area_estimate(netlist):
    a2u = schematic.flatten(ROOT / netlist, "a2u")
    boxes = device_boxes(a2u)
    return {"a2u_devices": len(a2u), "a2u_boxes_um2": boxes,
            "pe_estimate_um2": boxes + 2 * MEMORY_AREA}


# GATES
def run_attempt(attempt, plan, corners, rows, folder, workers):
    number = attempt["number"]
    conditions = plan["conditions"]
    locked = [name for name in conditions if name in ("tt", "slow", "fast")]
    jobs = []

    def job(gate, name, bench, **params):
        point = corners[name]
        path = folder / f"attempt{number}" / gate / name
        return (gate, name, lambda: simulate(path, bench, point, attempt.get("netlist"), **params), path)

    for name in conditions:
        jobs.append(job("core", name, attempt["core"]))
        if "netlist" in attempt:
            jobs.append(job("front", name, "front.sp"))
            jobs.append(job("window", name, "window.sp"))
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda item: (item[0], item[1], item[3], item[2]()), jobs))

    results = {}
    for gate, name, path, output in done:
        record = path / "window.txt"
        if gate == "core":
            results.setdefault("core", {})[name] = core_figures(record)
        elif gate == "front":
            results.setdefault("front", {})[name] = front_figures(record)
        else:
            figures, span = output_range(record)
            results.setdefault("window", {})[name] = figures | {"range": span}

    # Transient rows at the locked corners
    # The settle bench finds the output range itself; the window grid's range is kept to compare.
    if "netlist" in attempt:
        later = []
        for name in locked:
            later.append(job("twotone", name, "twotone.sp"))
            later.append(job("settle", name, "settle.sp"))
            later.append(job("iq", name, "iq.sp"))
        with ThreadPoolExecutor(workers) as pool:
            done = list(pool.map(lambda item: (item[0], item[1], item[3], item[2]()), later))
        for gate, name, path, output in done:
            if gate == "twotone":
                figures = spectrum.measure_record(path / "twotone.txt")
            elif gate == "settle":
                figures = settle.measure_record(path / "settle.txt")
            else:
                figures = {"iq_ua": iq_figure(output)}
            results["window"][name] |= figures
        for name in conditions:
            front, whole = results["front"][name], results["window"][name]
            whole["conductance_us"] = front["full_scale_na"] / whole["fs_mv"] if whole["fs_mv"] else 0.0
        results["area"] = area_estimate(attempt["netlist"])
    return results


def verdicts(results, plan, rows):
    """Which gate each condition passes; the first gate missed ends the attempt's claim."""
    lines = []
    gate = plan["gate"]
    for name, figures in results.get("core", {}).items():
        lines.append(("core", name, "error_pct", figures["error_pct"], f"<= {gate['core_pct']}", figures["error_pct"] <= gate["core_pct"]))
    for name, figures in results.get("front", {}).items():
        lines.append(("front", name, "error_pct", figures["error_pct"], f"<= {gate['front_pct']}", figures["error_pct"] <= gate["front_pct"]))
    checks = [("window", "width_v"), ("window4", "width4_v"), ("swing", "fs_mv"), ("twotone", "spur_db"), ("settle", "settle_us")]
    for name, figures in results.get("window", {}).items():
        for row, key in checks:
            if key not in figures:
                continue
            limit = rows[row]
            value = figures[key]
            met = value >= limit["min"] if "min" in limit else value <= limit["max"]
            bound = f">= {limit['min']}" if "min" in limit else f"<= {limit['max']}"
            lines.append(("whole", name, f"{row}:{key}", value, bound, met))
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamloom.study", description="Multiplier topology study.")
    parser.add_argument("--attempt", type=int, action="append", help="run only these attempts")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"), help="run folder")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        plan, corners, rows = load_plan()
        chosen = [item for item in plan["attempt"] if not arguments.attempt or item["number"] in arguments.attempt]
        if not chosen:
            raise StudyError(f"no attempt numbered {arguments.attempt}")
        folder = Path(arguments.out)
        summary = {}
        for attempt in chosen:
            results = run_attempt(attempt, plan, corners, rows, folder, arguments.workers)
            summary[attempt["number"]] = results
            print(f"\nattempt {attempt['number']}: {attempt['family']}, {attempt['about']}")
            for gate, name, figure, value, bound, met in verdicts(results, plan, rows):
                print(f"  {gate:6} {name:10} {figure:22} {value:10.4g} {bound:8} {'met' if met else 'MISSED'}")
            for name, figures in results.get("core", {}).items():
                print(f"  core   {name:10} window {figures['width_v']:.2f} V, full scale {figures['full_scale_na']:.0f} nA")
            for name, figures in results.get("front", {}).items():
                print(f"  front  {name:10} full scale {figures['full_scale_na']:.0f} nA, delta {figures['delta_mv']:.2f} mV")
            for name, figures in results.get("window", {}).items():
                extra = "".join(f", {key} {figures[key]:.3g}" for key in ("conductance_us", "iq_ua") if key in figures)
                print(f"  load   {name:10} one {figures['fs_mv']:.1f} mV, four {1e3 * abs(figures['m4_per_v']) * 0.36:.1f} mV{extra}")
            for name, figures in results.get("window", {}).items():
                if "settle_us" in figures:
                    span = figures["range"]
                    other = span["low"] if span["start"] == span["high"] else span["high"]
                    print(f"  settle {name:10} plus {figures['settle_plus_us']:.3f} us from {figures['start_plus_v']:.4f} V "
                          f"(grid {span['start']:.4f} V), minus {figures['settle_minus_us']:.3f} us "
                          f"from {figures['start_minus_v']:.4f} V (grid {other:.4f} V)")
            if "area" in results:
                area = results["area"]
                print(f"  area   {area['a2u_devices']} devices, {area['a2u_boxes_um2']:.0f} um2 of PCell boxes, "
                      f"PE estimate {area['pe_estimate_um2']:.0f} um2 against the 600 um2 row")
        (folder / "study.json").write_text(json.dumps(summary, indent=1, default=float))
    except (StudyError, MeasurementError, schematic.SchematicError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
