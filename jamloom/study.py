import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from jamloom import kit, schematic
from jamloom.analysis import settle, spectrum, window, zeroed
from jamloom.analysis.devices import run as run_deck
from jamloom.analysis.records import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "study" / "attempts.toml"
LIMITS = ROOT / "signoff" / "pe.limits.toml"
CONFIGURATION = ROOT / "signoff" / "pe.toml"
BENCHES = ROOT / "benches" / "study"
ZEROED = ROOT / "benches" / "a2u"
MEMORY = ROOT / "schematics" / "am2.spice"

# um2 of the memory from LVS of the landed am2 (signoff run signoff/pe.toml)
MEMORY_AREA = 70.3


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
    try:
        ours = tomllib.loads(CONFIGURATION.read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read {CONFIGURATION}: {error}") from None
    rows |= {entry["name"]: entry for entry in ours.get("spec", [])}
    return plan, corners, rows


def header(point, netlist=None, seed=None):
    section = "_mismatch" if seed is not None else ""
    lines = [f".lib cornerMOShv.lib mos_{point['process']}{section}",
             f".lib cornerCAP.lib cap_{point.get('cap', 'typ')}{section}", f".temp {point['temp']}"]
    if seed is not None:
        lines.insert(0, f".option seed={seed}")
    if netlist:
        lines.append(f".include {ROOT / netlist}")
    return "\n".join(lines)


def deck(bench, point, netlist=None, seed=None, folder=None, **params):
    """A study bench at one condition; later .param lines win."""
    try:
        title, body = ((folder or BENCHES) / bench).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the bench {bench}: {error}") from None
    tail = "".join(f".param {key}={value}\n" for key, value in ({"vdd": point["vdd"]} | params).items())
    if "\n.end" not in body:
        raise StudyError(f"{bench} has no .end line")
    return f"{title}\n{header(point, netlist, seed)}\n{body}".replace("\n.end\n", f"\n{tail}.end\n")


def simulate(folder, bench, point, netlist=None, seed=None, benches=None, **params):
    folder.mkdir(parents=True, exist_ok=True)
    return run_deck(folder, deck(bench, point, netlist, seed, benches, **params), name=bench)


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


def printed(output, *names):
    """Figures that a deck echoes as name = number."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in names and words[1] == "=":
            found[words[0]] = float(words[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the bench printed no {', '.join(missing)}")
    return found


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
    """PCell boxes of the A2U's transistors and its capacitors, and the PE they imply.

    The MIM capacitors sit over the transistors, so the PE estimate counts the
    transistors and the two memories, and the capacitors are summed apart."""
    a2u = schematic.flatten(ROOT / netlist, "a2u")
    transistors = [device for device in a2u if device.model != "cap_cmim"]
    capacitors = [device for device in a2u if device.model == "cap_cmim"]
    boxes = device_boxes(transistors)
    return {"a2u_devices": len(transistors), "a2u_capacitors": len(capacitors), "a2u_boxes_um2": boxes,
            "a2u_capacitor_um2": device_boxes(capacitors) if capacitors else 0.0,
            "pe_estimate_um2": boxes + 2 * MEMORY_AREA}


# GATES
def run_jobs(jobs, workers):
    """Each (gate, name, run, path) job in a pool of ngspice runs; (gate, name, path, output) back in order."""
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda item: (item[0], item[1], item[3], item[2]()), jobs))


def run_attempt(attempt, plan, corners, rows, folder, workers):
    if attempt.get("zeroed"):
        return run_zeroed(attempt, plan, corners, folder, workers)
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
    done = run_jobs(jobs, workers)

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
        done = run_jobs(later, workers)
        for gate, name, path, output in done:
            if gate == "twotone":
                figures = spectrum.measure_record(path / "twotone.txt")
            elif gate == "settle":
                figures = settle.measure_record(path / "settle.txt")
            else:
                figures = printed(output, "iq_ua")
            results["window"][name] |= figures
        for name in conditions:
            front, whole = results["front"][name], results["window"][name]
            whole["conductance_us"] = front["full_scale_na"] / whole["fs_mv"] if whole["fs_mv"] else 0.0
        results["area"] = area_estimate(attempt["netlist"])
    return results


# ZEROED ATTEMPTS
# Each figure of a zeroed A2U comes from a transient that powers up and runs the zero first.
# The pinned grid holds each null at the value its zero settles to, so its difference from
# the transient grid is the switches' charge.
def run_zeroed(attempt, plan, corners, folder, workers):
    number, netlist = attempt["number"], attempt["netlist"]
    conditions = plan["conditions"]
    locked = [name for name in conditions if name in ("tt", "slow", "fast")]

    def job(gate, name, bench, benches=ZEROED, seed=None):
        point = corners[name]
        path = folder / f"attempt{number}" / gate / (name if seed is None else f"{name}_{seed}")
        return gate, name, lambda: simulate(path, bench, point, netlist, seed, benches), path

    jobs = []
    for name in conditions:
        jobs.append(job("core", name, attempt["core"], BENCHES))
        jobs.append(job("pinned", name, "pinned.sp"))
        jobs.append(job("window", name, "window.sp"))
    for name in locked:
        for gate in ("twotone", "settle", "iq"):
            jobs.append(job(gate, name, f"{gate}.sp"))
    samples = attempt.get("samples", 0)
    jobs += [job("offset", "tt", "offset.sp", seed=seed) for seed in range(1, samples + 1)]
    done = run_jobs(jobs, workers)

    # A record that a measurement refuses is kept as that attempt's finding, not a crash of the study.
    results = {"window": {name: {} for name in conditions}, "refused": []}
    # The pinned bench writes the voltage grid and then gate 2's current grid.
    readers = {
        "core": lambda path, output: core_figures(path / "window.txt"),
        "pinned": lambda path, output: (window.measure_record(path / "window.txt"), front_figures(path / "front.txt")),
        "window": lambda path, output: zeroed.measure("window", path / "zeroed_window.txt"),
        "twotone": lambda path, output: spectrum.measure_record(path / "twotone.txt"),
        "settle": lambda path, output: settle.measure_record(path / "settle.txt"),
        "iq": lambda path, output: zeroed.measure("iq", path / "zeroed_iq.txt") | printed(output, "delta_a_mv", "delta_b_mv"),
        "offset": lambda path, output: zeroed.measure("offset", path / "zeroed_offset.txt"),
    }
    for gate, name, path, output in done:
        try:
            figures = readers[gate](path, output)
        except MeasurementError as error:
            results["refused"].append(f"{gate} at {name}: {error}")
            continue
        if gate == "pinned":
            results.setdefault("pinned", {})[name], results.setdefault("front", {})[name] = figures
        elif gate == "core":
            results.setdefault("core", {})[name] = figures
        elif gate == "offset":
            results.setdefault("offset", []).append(figures)
        else:
            results["window"][name].update(figures)
    for name in conditions:
        front, whole = results.get("front", {}).get(name), results["window"][name]
        if front and whole.get("fs_mv"):
            whole["conductance_us"] = front["full_scale_na"] / whole["fs_mv"]
    if len(results.get("offset", [])) > 1:
        results["spread"] = {key: float(numpy.std([entry[key] for entry in results["offset"]], ddof=1))
                             for key in ("vout_v", "pixel_v")}
    results["area"] = area_estimate(netlist)
    return results


# OFFSET BUDGET
# Mismatch on one group of devices at a time, by device name within its subcircuit; the
# bench's bias reference is a group of its own.
GROUPS = {
    "pairs": ("mult", ("xtrue", "xcomp")),
    "attenuators": ("mult", ("xfollow", "xupper", "xlower")),
    "replicas": ("replica", ("xrfollow", "xrupper", "xrlower")),
    "amplifiers": ("ground", ("xtail", "xinput", "xref", "xnmirrorin", "xnmirrorout")),
    "nulls": ("ground", ("xauxtail", "xauxtailb", "xauxa", "xauxb", "xsense", "xzero", "xstore", "xdummy", "xcap")),
    "cascodes": ("ground", ("xcascode",)),
    "sinks": ("ground", ("xsink",)),
    "mirror": ("a2u", ("xmirrorin", "xmirrorout")),
    "load": ("a2u", ("xdiode", "xdegenerate", "xdegenerateb")),
    "logic and bias": ("a2u", ("xlevelsource", "xlevel", "xinvertp", "xinvertn", "xcoln", "xcolp")),
}
REFERENCE = "reference"


def grouped(text, group):
    """A netlist with the kit's mismatch switched off on every device outside one group."""
    cell, names = GROUPS.get(group, (None, ()))
    current, lines, seen = None, [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and words[0][0].lower() == "x" and words[-1] != current and is_device(words):
            if current == cell and words[0] in names:
                seen.add(words[0])
            else:
                line = f"{line} mm_ok=0"
        lines.append(line)
    if group != REFERENCE and seen != set(names):
        raise StudyError(f"the netlist has no {', '.join(sorted(set(names) - seen))} in {cell} for group {group}")
    return "\n".join(lines) + "\n"


def is_device(words):
    return any(word in kit.PCELLS for word in words[1:] if "=" not in word)


def offset_budget(netlist, folder, samples=40, workers=2):
    """Sigma of the offset row's figure with mismatch on each group alone, and on every device."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    point = corners["tt"]
    text = (ROOT / netlist).read_text()
    names = list(GROUPS) + [REFERENCE]
    jobs = []
    for group in ["all"] + names:
        variant = folder / group.replace(" ", "_") / "a2u.spice"
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(text if group == "all" else grouped(text, group))
        jobs += [(group, variant, seed) for seed in range(1, samples + 1)]

    def one(item):
        group, variant, seed = item
        body = deck("offset.sp", point, variant, seed, ZEROED)
        if group not in ("all", REFERENCE):
            body = "\n".join(f"{line} mm_ok=0" if line.startswith("xreference ") else line for line in body.splitlines()) + "\n"
        path = variant.parent / f"seed{seed}"
        run_deck(path, body, name="offset.sp")
        return group, zeroed.measure("offset", path / "zeroed_offset.txt")["vout_v"]

    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(one, jobs))
    spread = {group: float(numpy.std([value for name, value in done if name == group], ddof=1))
              for group in ["all"] + names}
    spread["root_sum_square"] = float(numpy.sqrt(sum(spread[name] ** 2 for name in names)))
    return spread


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
    for row, key in (("offset", "vout_v"), ("pixel_offset", "pixel_v")):
        if key in results.get("spread", {}) and row in rows:
            value, limit = results["spread"][key], rows[row]["max"]
            lines.append(("whole", "tt", f"{row}:sigma", value, f"<= {limit}", value <= limit))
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
                if "fs_mv" not in figures:
                    continue
                extra = "".join(f", {key} {figures[key]:.3g}" for key in ("conductance_us", "iq_ua") if key in figures)
                print(f"  load   {name:10} one {figures['fs_mv']:.1f} mV, four {1e3 * abs(figures['m4_per_v']) * 0.36:.1f} mV{extra}")
            for name, figures in results.get("window", {}).items():
                if "settle_us" in figures and "range" in figures:
                    span = figures["range"]
                    other = span["low"] if span["start"] == span["high"] else span["high"]
                    print(f"  settle {name:10} plus {figures['settle_plus_us']:.3f} us from {figures['start_plus_v']:.4f} V "
                          f"(grid {span['start']:.4f} V), minus {figures['settle_minus_us']:.3f} us "
                          f"from {figures['start_minus_v']:.4f} V (grid {other:.4f} V)")
            for name, figures in results.get("window", {}).items():
                if "delta_a_mv" in figures:
                    print(f"  zero   {name:10} delta a {figures['delta_a_mv']:+.3f} mV, b {figures['delta_b_mv']:+.3f} mV")
                pinned = results.get("pinned", {}).get(name)
                if pinned and "error_pct" in figures:
                    print(f"  pinned {name:10} window {pinned['width_v']:.2f} V, window4 {pinned['width4_v']:.2f} V, "
                          f"error {pinned['error_pct']:.2f} % against {figures['error_pct']:.2f} % after the switches")
            for line in results.get("refused", []):
                print(f"  refused {line}")
            if "spread" in results:
                spread = results["spread"]
                print(f"  offset tt         sigma {1e3 * spread['vout_v']:.2f} mV, pixel-referred "
                      f"{1e3 * spread['pixel_v']:.2f} mV over {len(results['offset'])} samples")
            if attempt.get("budget"):
                budget = offset_budget(attempt["netlist"], folder / f"attempt{attempt['number']}" / "budget",
                                       attempt.get("samples", 40), arguments.workers)
                results["budget"] = budget
                for name, value in sorted(budget.items(), key=lambda item: -item[1]):
                    print(f"  budget {name:16} {1e3 * value:6.2f} mV")
            if "area" in results:
                area = results["area"]
                print(f"  area   {area['a2u_devices']} transistors, {area['a2u_boxes_um2']:.0f} um2 of PCell boxes, "
                      f"{area['a2u_capacitors']} capacitors of {area['a2u_capacitor_um2']:.0f} um2 over them, "
                      f"PE estimate {area['pe_estimate_um2']:.0f} um2 against the 600 um2 row")
        (folder / "study.json").write_text(json.dumps(summary, indent=1, default=float))
    except (StudyError, MeasurementError, schematic.SchematicError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
