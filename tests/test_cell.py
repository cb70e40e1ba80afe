import os
import subprocess
import sys
from pathlib import Path

import pytest

from drawing import environment
from jamloom import characterise
from jamloom.characterise import CellError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pe.toml"
CORNERS = ["tt", "slow", "fast", "sf_hot", "fs_cold"]
A2U = ["twotone", "window", "settle", "offset", "iq"]


def jamloom(*argv):
    return subprocess.run([sys.executable, "-m", "jamloom.cli", "cell", *argv], capture_output=True, text=True,
                          cwd=ROOT, env=environment(), timeout=600)


def copy(tmp_path, old="", new="", more=""):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "pe.toml"
    path.write_text(text.replace(old, new) + more)
    return path


def sims(plan):
    return [run.command for run in plan.runs if run.command[:2] == ["signoff", "sim"]]


def option(command, name):
    return command[command.index(name) + 1] if name in command else None


@pytest.fixture(autouse=True)
def root(monkeypatch):
    # Included files are found from the project's root, as signoff finds them
    monkeypatch.chdir(ROOT)


# BAD INPUT
@pytest.mark.parametrize("argv, words", [
    (["tile"], "unknown cell tile"),
    (["a2u", "--corner", "ss"], "unknown corner ss"),
    (["a2u", "--mc", "0"], "--mc 0"),
    (["a2u", "--mc", "-3"], "--mc -3"),
    (["a2u", "--mc", "x"], "'x' is not a whole number"),
    (["am2", "--config", "signoff/none.toml"], "no configuration signoff/none.toml"),
])
def test_bad_input_is_refused_before_any_run(tmp_path, argv, words):
    done = jamloom(*argv, "--out", str(tmp_path / "runs"))
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("jamloom") and words in lines[0], done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "runs").exists()


def test_cell_without_bench_rows_is_refused():
    with pytest.raises(CellError, match="measures cell frontend"):
        characterise.plan(characterise.load(CONFIG), "frontend")


def test_mismatch_needs_a_sampled_row():
    with pytest.raises(CellError, match="no row of cell am2 has samples"):
        characterise.plan(characterise.load(CONFIG), "am2", mc=40)


def test_figure_of_no_bench_and_no_size_is_refused(tmp_path):
    row = '\n[[spec]]\nname = "stray"\nfigure = "nobench.lag_mv"\nmax = 1\ncell = "am2"\n'
    with pytest.raises(CellError, match="row stray"):
        characterise.plan(characterise.load(copy(tmp_path, more=row)), "am2")


# PLAN
def test_a2u_at_every_corner_with_mismatch(tmp_path):
    plan = characterise.plan(characterise.load(CONFIG), "a2u", "all", 40, out=tmp_path)
    commands = sims(plan)
    assert len(commands) == len(A2U) * len(CORNERS) + 1
    assert [command[3] for command in commands[:-1]] == [bench for bench in A2U for _ in CORNERS]
    assert [option(command, "--corner") for command in commands[:-1]] == CORNERS * len(A2U)
    assert all("--schematic" in command for command in commands)
    assert all(command[2] == str(CONFIG) for command in commands)

    # Only the mismatch run draws samples
    mismatch = commands[-1]
    assert mismatch[3] == "offset" and option(mismatch, "--corner") == "tt" and option(mismatch, "--samples") == "40"
    assert {option(command, "--samples") for command in commands[:-1] if command[3] == "offset"} == {"0"}
    assert {option(command, "--samples") for command in commands[:-1] if command[3] != "offset"} == {None}

    # A folder for each run keeps each table
    folders = [option(command, "--out") for command in commands]
    assert len(set(folders)) == len(folders)
    assert all(Path(run.table) == Path(option(run.command, "--out")) / "spec" / "table.md" for run in plan.runs)


def test_am2_runs_its_layout():
    plan = characterise.plan(characterise.load(CONFIG), "am2", "tt")
    assert sims(plan) == [
        ["signoff", "sim", str(CONFIG), "droop", "--corner", "tt", "--out", "build/signoff/pe.cell.am2/droop.tt"],
        ["signoff", "sim", str(CONFIG), "store", "--corner", "tt", "--out", "build/signoff/pe.cell.am2/store.tt"],
    ]


def test_signoff_runs_last_and_whole():
    plan = characterise.plan(characterise.load(CONFIG), "am2", "slow", signoff=True)
    assert [run.command[:2] for run in plan.runs] == [["signoff", "sim"]] * 2 + [["signoff", "run"]]
    assert plan.runs[-1].command == ["signoff", "run", str(CONFIG)]
    assert plan.runs[-1].table == Path("build/signoff/pe/spec/table.md")
    assert all(option(command, "--corner") == "slow" for command in sims(plan))


def test_size_figure_is_skipped_with_a_line(tmp_path):
    row = '\n[[spec]]\nname = "am2_area"\nfigure = "am2.area_um2"\nmax = 100\nunit = "um2"\ncell = "am2"\n'
    plan = characterise.plan(characterise.load(copy(tmp_path, more=row)), "am2")
    assert plan.skipped == ["row am2_area: am2.area_um2 names no bench, so no simulation is run for it"]
    assert [command[3] for command in sims(plan)] == ["droop"] * 5 + ["store"] * 5


# RUNS
def test_am2_at_typical_corner(tmp_path):
    done = jamloom("am2", "--corner", "tt", "--out", str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "row droop, met" in done.stdout and "row store_lag, met" in done.stdout
    tables = done.stdout.split("\ndroop at tt, exit 0")[1]
    assert tables.count("| Row | Limit | Worst |") == 2
    assert "| at most 10 |" in tables and "| at most 1 |" in tables


def test_failed_run_gives_its_status(tmp_path):
    config = copy(tmp_path, 'deck = "benches/store.sp"', 'deck = "benches/none.sp"')
    done = jamloom("am2", "--corner", "tt", "--config", str(config), "--out", str(tmp_path / "runs"))
    assert done.returncode == 2, done.stdout + done.stderr
    assert "there is no file benches/none.sp" in done.stdout
    assert "store at tt, exit 2" in done.stdout and "no table" in done.stdout
    assert "droop at tt, exit 0" in done.stdout


def test_earlier_table_is_not_shown(tmp_path):
    # signoff refuses a folder that holds files it did not write, and leaves them in place
    table = tmp_path / "runs" / "store.tt" / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text("| earlier run |\n")
    os.utime(table, (1e9, 1e9))
    done = jamloom("am2", "--corner", "tt", "--out", str(tmp_path / "runs"))
    assert done.returncode == 2, done.stdout + done.stderr
    assert "store at tt, exit 2" in done.stdout and "no table" in done.stdout
    assert "earlier run" not in done.stdout
