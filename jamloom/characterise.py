import itertools
import os
import re
import shutil
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

BUILD = Path("build/signoff")

# Figures that signoff takes from a layout, with no bench
SIZES = ("area_um2", "width_um", "height_um")

# Columns of signoff's table, and the width of the legend printed under it
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WIDTH = 100

# Seconds between looks at signoff's run folders, and the longest a bench goes without a progress line
POLL = 1.0
QUIET = 60.0


class CellError(Exception):
    pass


@dataclass
class Config:
    path: Path
    name: str
    cells: dict
    corners: list
    benches: list
    rows: list


@dataclass
class Run:
    label: str
    command: list
    table: Path
    rows: list
    runs: Path = None
    folders: frozenset = frozenset()


@dataclass
class Plan:
    runs: list
    skipped: list


# CONFIGURATION
def expand(text, variables):
    def replace(match):
        name = match[1] or match[2]
        return str(variables[name]) if name in variables else match[0]

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def read(path, parents=()):
    """Included files come before the file itself, as signoff merges them."""
    path = Path(path)
    if path.resolve() in parents:
        raise CellError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"no configuration {path}") from None
    except (OSError, ValueError) as error:
        raise CellError(f"{path}: {error}") from None

    variables = {key: os.environ[key] for key in ("PDK_ROOT", "FLOW_HOME") if key in os.environ}
    variables |= table.get("vars", {})
    included = table.get("include", [])
    parts = []
    for other in [included] if isinstance(included, str) else included:
        parts += read(expand(other, variables), (*parents, path.resolve()))
    return parts + [table]


def load(path):
    parts = read(path)
    variables = {key: value for part in parts for key, value in part.get("vars", {}).items()}
    stem = Path(path).stem
    name = next((part["name"] for part in parts if "name" in part), "main" if stem == "signoff" else stem)

    # Cells and whether signoff holds them to their schematics
    library = next((part["library"] for part in parts if "library" in part), {})
    layout = library.get("layout", "")
    cells = {cell: layout == "" for cell in library.get("cells", [])}
    for part in parts:
        for entry in part.get("cell", []):
            cells[entry["name"]] = entry.get("layout", layout) == ""

    # An entry of a corner that is already named only adds files to it
    corners = {}
    for part in parts:
        for entry in part.get("corner", []):
            corners.setdefault(entry["name"], entry)

    return Config(Path(path), expand(name, variables), cells, list(corners.values()),
                  [entry["name"] for part in parts for entry in part.get("bench", [])],
                  [entry for part in parts for entry in part.get("spec", [])])


def typical(config):
    for corner in config.corners:
        if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt")):
            return corner["name"]
    raise CellError(f"{config.path} has no typical corner for the mismatch run")


# PLAN
def tabled(config, bench, samples):
    """Rows that signoff sim measures with this bench. Under --samples 0 it leaves out those with samples."""
    found = []
    for row in config.rows:
        source, _, value = row.get("figure", "").partition(".")
        size = value in SIZES and source in config.cells
        if source == bench and not size and not (samples == 0 and row.get("samples")):
            found.append(row)
    return found


def folders(rows, corner, samples):
    """Names of the folders that signoff sim makes for these rows at one corner, one for each run."""
    names = set()
    for row in rows:
        conditions = {name.lower(): value if isinstance(value, list) else [value]
                      for name, value in sorted(row.get("at", {}).items())}
        drawn = (samples or row["samples"]) if row.get("samples") else 0
        for values in itertools.product(*conditions.values()):
            for seed in range(1, drawn + 1) or [None]:
                words = [corner, *(f"{name}={value}" for name, value in zip(conditions, values))]
                words += [f"sample {seed}"] * bool(seed)
                # signoff names the folder after the run's point, with _ for spaces and signs
                names.add(re.sub(r"[^\w.+-]", "_", " ".join(words)))
    return frozenset(names or {corner})


def plan(config, cell, corner="all", mc=None, signoff=False, out=None):
    if cell not in config.cells:
        raise CellError(f"unknown cell {cell}; the cells of {config.path} are {', '.join(config.cells)}")
    names = [entry["name"] for entry in config.corners]
    if corner != "all" and corner not in names:
        raise CellError(f"unknown corner {corner}; the corners of {config.path} are all, {', '.join(names)}")
    if mc is not None and mc < 2:
        raise CellError(f"--mc {mc}: a mismatch run needs 2 samples or more")

    # Benches of the cell's rows
    benches, sampled, skipped = [], [], []
    for row in config.rows:
        if row.get("cell") != cell:
            continue
        figure = row.get("figure", "")
        bench, _, value = figure.partition(".")
        if bench in config.benches:
            benches += [bench] * (bench not in benches)
            sampled += [bench] * (bool(row.get("samples")) and bench not in sampled)
        elif value in SIZES:
            skipped.append(f"row {row.get('name', '')}: {figure} names no bench, so no simulation is run for it")
        else:
            raise CellError(f"row {row.get('name', '')}: figure {figure!r} names no bench of {config.path}")
    if not benches:
        raise CellError(f"no row of {config.path} measures cell {cell} with a bench")
    if mc is not None and not sampled:
        raise CellError(f"--mc {mc}: no row of cell {cell} has samples")

    # One folder for each run, so that every corner keeps its table
    out = Path(out) if out else BUILD / f"{config.name}.cell.{cell}"
    schematic = ["--schematic"] * config.cells[cell]
    runs = []
    for bench in benches:
        # A sampled row would otherwise run all its samples at every corner
        samples = 0 if bench in sampled else None
        nominal = ["--samples", "0"] * (bench in sampled)
        rows = tabled(config, bench, samples)
        for name in names if corner == "all" else [corner]:
            folder = out / f"{bench}.{name}"
            runs.append(Run(f"{bench} at {name}",
                            ["signoff", "sim", str(config.path), bench, "--corner", name, *nominal, *schematic,
                             "--out", str(folder)],
                            folder / "spec" / "table.md", rows, folder / "spec" / bench,
                            folders(rows, name, samples)))
    if mc is not None:
        name = typical(config)
        for bench in sampled:
            folder = out / f"{bench}.{name}.mc{mc}"
            rows = tabled(config, bench, mc)
            runs.append(Run(f"{bench} at {name}, {mc} mismatch samples",
                            ["signoff", "sim", str(config.path), bench, "--corner", name, "--samples", str(mc),
                             *schematic, "--out", str(folder)],
                            folder / "spec" / "table.md", rows, folder / "spec" / bench, folders(rows, name, mc)))
    if signoff:
        runs.append(Run("signoff run", ["signoff", "run", str(config.path)],
                        BUILD / config.name / "spec" / "table.md", config.rows))
    return Plan(runs, skipped)


# PROGRESS
def started(run, since):
    """Count of the bench's runs that signoff has begun, from the run folders made since it started."""
    names = []
    for path in run.runs.iterdir() if run.runs.is_dir() else []:
        # signoff empties the folder of an earlier run as it starts, so a folder may go between looks
        try:
            if path.is_dir() and path.stat().st_mtime >= since - 1:
                names.append(path.name)
        except FileNotFoundError:
            continue
    strange = sorted(set(names) - run.folders)
    if strange:
        raise CellError(f"{run.runs}: run folder {strange[0]} is none of the {len(run.folders)} that {run.label} makes")
    return len(names)


def progress(run, count, seconds):
    unit = "samples" if all(re.search(r"_sample_\d+$", name) for name in run.folders) else "runs"
    minutes, rest = divmod(int(seconds), 60)
    return f"{run.label}: {count} of {len(run.folders)} {unit} started, {minutes}:{rest:02d} so far"


# TABLES
def fields(line):
    line = line.strip()
    if len(line) < 2 or line[0] != "|" or line[-1] != "|":
        return []
    return [field.strip().replace(r"\|", "|") for field in re.split(r"(?<!\\)\|", line[1:-1])]


def named(text, rows, source):
    """signoff's table with each row under its name, and the rows' descriptions in a legend under it."""
    lines = text.splitlines()
    if len(lines) < 2 or fields(lines[0]) != COLUMNS or not re.fullmatch(r"(\|-+)+\|", lines[1].strip()):
        raise CellError(f"{source} is not a table of signoff's columns {', '.join(COLUMNS)}")

    # signoff names a row by its description where it has one. Rows that share one come in the configuration's order.
    unused, table, legend = list(rows), [], []
    for number, line in enumerate(lines[2:], 3):
        cells = fields(line)
        if len(cells) != len(COLUMNS):
            raise CellError(f"{source}: line {number} has {len(cells)} columns, not {len(COLUMNS)}")
        row = next((row for row in unused if (row.get("about") or row.get("name", "")).strip() == cells[0]), None)
        if row is None:
            raise CellError(f"{source}: line {number} names no row of the configuration: {cells[0]!r}")
        unused.remove(row)
        table.append([row["name"], *(cell.replace("|", r"\|") for cell in cells[1:])])
        if row.get("about"):
            legend.append(textwrap.fill(f"{row['name']}: {row['about'].strip()}", WIDTH, subsequent_indent="    "))

    widths = [max(map(len, column)) for column in zip(COLUMNS, *table)]
    shown = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"
             for cells in (COLUMNS, *table)]
    shown.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(shown + [""] * bool(legend) + legend) + "\n"


# RUNS
def copy(stream):
    for line in stream:
        sys.stdout.write(line)
        sys.stdout.flush()


def finished(process, seconds):
    try:
        process.wait(timeout=seconds)
    except subprocess.TimeoutExpired:
        return False
    return True


def call(run):
    """Exit code and whether the progress failed. signoff sim prints nothing until its last run ends."""
    since, begun = time.time(), time.monotonic()
    process = subprocess.Popen(run.command, stdout=subprocess.PIPE, text=True)
    copier = threading.Thread(target=copy, args=(process.stdout,))
    copier.start()

    # A line whenever more runs have begun, and at least once a QUIET interval
    shown, said, fault = 0, begun, False
    while not finished(process, POLL):
        if run.runs is None or fault:
            continue
        try:
            count = started(run, since)
        except CellError as error:
            print(f"jamloom cell: error: {error}", file=sys.stderr, flush=True)
            fault = True
            continue
        now = time.monotonic()
        if count > shown or now - said >= QUIET:
            print(progress(run, count, now - begun), flush=True)
            shown, said = count, now
    copier.join()
    return process.returncode, fault


def run(plan):
    if shutil.which("signoff") is None:
        raise CellError("signoff is not on the PATH")
    for line in plan.skipped:
        print(line, flush=True)

    codes, starts, lost = [], [], 0
    for one in plan.runs:
        print(f"$ {' '.join(one.command)}", flush=True)
        starts.append(time.time())
        code, fault = call(one)
        codes.append(code)
        lost |= fault

    # TABLES
    # A run that stops on its configuration leaves an earlier run's table in place, so the time tells them apart.
    for one, code, start in zip(plan.runs, codes, starts):
        print(f"\n{one.label}, exit {code}, {one.table}")
        if one.table.is_file() and one.table.stat().st_mtime >= start - 1:
            try:
                print(named(one.table.read_text(), one.rows, one.table), end="", flush=True)
            except CellError as error:
                print(f"jamloom cell: error: {error}", file=sys.stderr, flush=True)
                lost = 1
        elif code:
            print(f"no table: signoff stopped before writing {one.table}", flush=True)
        else:
            # An exit of 0 with no table is a run that left nothing to show
            print(f"jamloom cell: error: {one.label} exited 0 but left no table {one.table}", file=sys.stderr)
            lost = 1

    if plan.runs[-1].command[1] == "run":
        return codes[-1] or lost
    return next((code for code in codes if code), lost)
