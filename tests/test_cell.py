import os
import re
import subprocess
import sys
import time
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


def table(*lines):
    """A table as signoff writes it, header and rule first."""
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"
    return head + "".join(f"| {line} |\n" for line in lines)


def sampled(tmp_path):
    return characterise.Run("offset at tt, 3 mismatch samples", [], tmp_path / "table.md", [], tmp_path / "offset",
                            frozenset({"tt_sample_1", "tt_sample_2", "tt_sample_3"}))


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


def test_run_folders_of_a_corner_and_of_samples():
    plan = characterise.plan(characterise.load(CONFIG), "a2u", "tt", 40)
    window, mismatch = plan.runs[1], plan.runs[-1]
    assert window.folders == {"tt"}
    assert window.runs == Path("build/signoff/pe.cell.a2u/window.tt/spec/window")
    assert [row["name"] for row in window.rows] == ["window", "swing", "window4"]
    assert mismatch.folders == {f"tt_sample_{sample}" for sample in range(1, 41)}
    assert [row["name"] for row in mismatch.rows] == ["offset", "pixel_offset"]
    assert plan.runs[3].label == "offset at tt" and plan.runs[3].rows == []


def test_run_folders_of_conditions(tmp_path):
    row = ('\n[[spec]]\nname = "droop_supply"\nfigure = "droop.droop_mv"\nmax = 10\ncell = "am2"\n'
           'at = {vdd = [3.0, 3.6]}\n')
    plan = characterise.plan(characterise.load(copy(tmp_path, more=row)), "am2", "slow")
    assert plan.runs[0].folders == {"slow", "slow_vdd_3.0", "slow_vdd_3.6"}


# PROGRESS
def test_progress_counts_run_folders(tmp_path):
    run = sampled(tmp_path)
    since = time.time()
    assert characterise.started(run, since) == 0
    (run.runs / "tt_sample_1").mkdir(parents=True)
    (run.runs / "tt_sample_3").mkdir()
    assert characterise.started(run, since) == 2
    line = characterise.progress(run, 2, 83.9)
    assert line == "offset at tt, 3 mismatch samples: 2 of 3 samples started, 1:23 so far"
    assert characterise.progress(characterise.plan(characterise.load(CONFIG), "am2", "tt").runs[0], 1, 5) == \
        "droop at tt: 1 of 1 runs started, 0:05 so far"


def test_progress_leaves_out_an_earlier_run(tmp_path):
    run = sampled(tmp_path)
    earlier = run.runs / "tt_sample_2"
    earlier.mkdir(parents=True)
    os.utime(earlier, (1e9, 1e9))
    assert characterise.started(run, time.time()) == 0


@pytest.mark.parametrize("name", ["tt_sample_4", "tt_sample_x", "slow", "tt"])
def test_progress_refuses_a_stray_folder(tmp_path, name):
    run = sampled(tmp_path)
    (run.runs / name).mkdir(parents=True)
    with pytest.raises(CellError, match=f"run folder {name} is none of the 3"):
        characterise.started(run, time.time())


def test_progress_while_a_bench_runs(tmp_path, monkeypatch, capsys):
    # A stand-in for signoff sim that begins one sample each half second, then prints its line
    monkeypatch.setattr(characterise, "POLL", 0.05)
    run = sampled(tmp_path)
    run.command = [sys.executable, "-c",
                   f"import pathlib, time\nfolder = pathlib.Path({str(run.runs)!r})\n"
                   "for sample in (1, 2, 3):\n    (folder / f'tt_sample_{sample}').mkdir(parents=True)\n"
                   "    time.sleep(0.5)\nprint('offset tt mismatch: vout_v=0.01')\n"]
    assert characterise.call(run) == (0, False)
    lines = capsys.readouterr().out.splitlines()
    assert [re.search(r": (\d) of 3 samples started, 0:0\d so far$", line)[1] for line in lines[:-1]] == ["1", "2", "3"]
    assert lines[-1] == "offset tt mismatch: vout_v=0.01"


def test_stray_folder_while_a_bench_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "POLL", 0.05)
    run = sampled(tmp_path)
    run.command = [sys.executable, "-c",
                   f"import pathlib, time\n(pathlib.Path({str(run.runs)!r}) / 'slow').mkdir(parents=True)\n"
                   "time.sleep(0.5)\n"]
    assert characterise.call(run) == (0, True)
    output = capsys.readouterr()
    assert "started" not in output.out
    assert output.err.startswith("jamloom cell: error: ") and "run folder slow" in output.err


# TABLES
def test_table_rows_by_name_with_a_legend():
    rows = characterise.tabled(characterise.load(CONFIG), "window", None)
    about = {row["name"]: row["about"] for row in rows}
    text = table(f"{about['window']} | at least 1.2 | 1 | V | slow | 1 | 1.2 | missed on the schematic",
                 f"{about['swing']} | at least 100 | 120.45 | mV | fast | 120.45 | 124.58 | met on the schematic")
    lines = characterise.named(text, rows, "table.md").splitlines()
    assert characterise.fields(lines[0]) == characterise.COLUMNS
    assert characterise.fields(lines[2]) == ["window", "at least 1.2", "1", "V", "slow", "1", "1.2",
                                             "missed on the schematic"]
    assert characterise.fields(lines[3])[0] == "swing"
    assert lines[4] == "" and lines[5].startswith("window: DC grid of x and y")
    assert lines[6].startswith("    ") and lines[-1].startswith("swing: output change")
    assert all(len(line) <= characterise.WIDTH for line in lines)


def test_table_rows_of_one_description_in_order():
    rows = characterise.load(CONFIG).rows
    text = table("processing element without the photodiode | at most 600 |  | um2 |  |  |  | not measured",
                 "processing element without the photodiode | at most 80 |  | um2 |  |  |  | not measured (stretch)")
    lines = characterise.named(text, rows, "table.md").splitlines()
    names = [characterise.fields(line)[:2] for line in lines[2:4]]
    assert names == [["area", "at most 600"], ["area_small", "at most 80"]]


def test_table_row_without_description_and_with_a_bar():
    rows = [{"name": "gain"}, {"name": "phase", "about": "phase at 1 kHz | loop open"}]
    text = table("gain | at least 60 | 62 | dB | tt | 62 | 64 | met",
                 r"phase at 1 kHz \| loop open | at least 45 | 50 | deg | tt | 50 | 52 | met")
    lines = characterise.named(text, rows, "table.md").splitlines()
    assert [characterise.fields(line)[0] for line in lines[2:4]] == ["gain", "phase"]
    assert lines[4:] == ["", "phase: phase at 1 kHz | loop open"]


@pytest.mark.parametrize("text, words", [
    ("", "not a table"),
    ("| Row | Limit |\n|---|---|\n", "not a table"),
    (table("gain | at least 60 | 62 | dB | tt | 62 | 64 | met").replace("|---", "|+++"), "not a table"),
    (table("gain | at least 60 | 62 | dB | tt | 62 | met"), "line 3 has 7 columns, not 8"),
    (table("gain | at least 60 | 62 | dB | tt | 62 | 64 | met") + "gain at least 60\n", "line 4 has 0 columns"),
    (table("loop gain | at least 60 | 62 | dB | tt | 62 | 64 | met"), "line 3 names no row of the configuration"),
    (table(*["gain | at least 60 | 62 | dB | tt | 62 | 64 | met"] * 2), "line 4 names no row"),
])
def test_garbled_or_missing_table_fails(text, words):
    with pytest.raises(CellError, match=words):
        characterise.named(text, [{"name": "gain"}], "table.md")


# RUNS
def test_am2_at_typical_corner(tmp_path):
    done = jamloom("am2", "--corner", "tt", "--out", str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "droop at tt: 1 of 1 runs started" in done.stdout
    assert "row droop, met" in done.stdout and "row store_lag, met" in done.stdout
    tables = done.stdout.split("\ndroop at tt, exit 0")[1]
    assert tables.count("\n| Row ") == 2
    assert re.search(r"(?m)^\| droop +\| at most 10 +\|", tables)
    assert re.search(r"(?m)^\| store_lag +\| at most 1 +\|", tables)
    assert "\ndroop: held values giving 1.05 V" in tables and "\nstore_lag: hold node preset" in tables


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
