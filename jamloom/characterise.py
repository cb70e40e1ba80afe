import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

BUILD = Path("build/signoff")

# Figures that signoff takes from a layout, with no bench
SIZES = ("area_um2", "width_um", "height_um")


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
        nominal = ["--samples", "0"] * (bench in sampled)
        for name in names if corner == "all" else [corner]:
            folder = out / f"{bench}.{name}"
            runs.append(Run(f"{bench} at {name}",
                            ["signoff", "sim", str(config.path), bench, "--corner", name, *nominal, *schematic,
                             "--out", str(folder)],
                            folder / "spec" / "table.md"))
    if mc is not None:
        name = typical(config)
        for bench in sampled:
            folder = out / f"{bench}.{name}.mc{mc}"
            runs.append(Run(f"{bench} at {name}, {mc} mismatch samples",
                            ["signoff", "sim", str(config.path), bench, "--corner", name, "--samples", str(mc),
                             *schematic, "--out", str(folder)],
                            folder / "spec" / "table.md"))
    if signoff:
        runs.append(Run("signoff run", ["signoff", "run", str(config.path)],
                        BUILD / config.name / "spec" / "table.md"))
    return Plan(runs, skipped)


# RUNS
def call(command):
    process = subprocess.Popen(command, stdout=subprocess.PIPE, text=True)
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
    return process.wait()


def run(plan):
    if shutil.which("signoff") is None:
        raise CellError("signoff is not on the PATH")
    for line in plan.skipped:
        print(line, flush=True)

    codes, starts = [], []
    for one in plan.runs:
        print(f"$ {' '.join(one.command)}", flush=True)
        starts.append(time.time())
        codes.append(call(one.command))

    # TABLES
    # A run that stops on its configuration leaves an earlier run's table in place, so the time tells them apart.
    lost = 0
    for one, code, start in zip(plan.runs, codes, starts):
        print(f"\n{one.label}, exit {code}, {one.table}")
        if one.table.is_file() and one.table.stat().st_mtime >= start - 1:
            print(one.table.read_text(), end="", flush=True)
        elif code:
            print(f"no table: signoff stopped before writing {one.table}", flush=True)
        else:
            # An exit of 0 with no table is a run that left nothing to show
            print(f"jamloom cell: error: {one.label} exited 0 but left no table {one.table}", file=sys.stderr)
            lost = 1

    if plan.runs[-1].command[1] == "run":
        return codes[-1]
    return next((code for code in codes if code), lost)
