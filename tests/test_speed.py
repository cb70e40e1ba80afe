import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("speed", ROOT / "benches" / "speed.py")
speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed)

NAMES = [name for name, _, _ in speed.COMMANDS]


def fake(runs=3):
    """Baseline medians at 2 s, every other command at twice that."""
    times = {name: [4.5, 4.0, 3.5][:runs] for name in NAMES}
    times[speed.BASELINE] = [2.5, 2.0, 1.5][:runs]
    return times


# TABLE
def test_commands_hold_baseline_primitives_and_am2():
    assert NAMES[0] == speed.BASELINE
    assert "jamloom ring" in NAMES and NAMES.index("jamloom pair") < NAMES.index("jamloom ring")
    am2 = dict((name, argv) for name, argv, _ in speed.COMMANDS)["klayout build.py cell=am2"]
    assert am2[1:4] == ["-zz", "-r", str(ROOT / "jamloom" / "layout" / "build.py")]
    assert am2[4:] == ["-rd", "cell=am2", "-rd", "out=am2.gds"]


def test_table_gives_median_and_ratio():
    lines = speed.table(fake(), 3)
    assert lines[0] == f"| command | median of 3 runs | ratio to {speed.BASELINE} |"
    assert lines[2] == f"| {speed.BASELINE} | 2.00 s | 1.00 |"
    assert lines[-1] == "| klayout build.py cell=am2 | 4.00 s | 2.00 |"
    assert len(lines) == 2 + len(NAMES)


@pytest.mark.parametrize("name", [speed.BASELINE, "klayout build.py cell=am2"])
def test_missing_command_fails(name):
    times = fake()
    del times[name]
    with pytest.raises(speed.BenchError, match=f"no times for {name}"):
        speed.table(times, 3)


def test_unknown_command_fails():
    times = fake() | {"jamloom tile": [1.0, 1.0, 1.0]}
    with pytest.raises(speed.BenchError, match="jamloom tile"):
        speed.table(times, 3)


def test_short_run_fails():
    times = fake()
    times["jamloom mirror"] = [1.0, 1.0]
    with pytest.raises(speed.BenchError, match="jamloom mirror has 2 times for 3 runs"):
        speed.table(times, 3)


@pytest.mark.parametrize("value", ["1.2 s", None, True, -1.0, 0.0, math.nan, math.inf])
def test_garbled_time_fails(value):
    times = fake()
    times[speed.BASELINE] = [2.0, value, 2.0]
    with pytest.raises(speed.BenchError, match="not a positive number of seconds"):
        speed.table(times, 3)


# RUNS
def test_failed_run_gives_its_last_line(tmp_path):
    argv = [sys.executable, "-c", "import sys; print('first', file=sys.stderr); sys.exit('last line')"]
    with pytest.raises(speed.BenchError) as caught:
        speed.run("fake", argv, "fake.gds", tmp_path)
    assert str(caught.value) == "fake failed with exit code 1: last line"


def test_run_without_its_file_fails(tmp_path):
    (tmp_path / "fake.gds").write_text("from an earlier round")
    with pytest.raises(speed.BenchError, match="fake exited 0 but wrote no fake.gds"):
        speed.run("fake", [sys.executable, "-c", "pass"], "fake.gds", tmp_path)


def test_klayout_error_line_is_the_reason():
    done = subprocess.CompletedProcess([], 1, "", "ERROR: KitError: PDK_ROOT is not set\n  build.py:20\n")
    assert speed.reason(done) == "ERROR: KitError: PDK_ROOT is not set"


def test_bench_stops_in_one_line_at_a_failed_run(monkeypatch, capsys):
    write = [sys.executable, "-c", "open('base.gds', 'w').write('x')"]
    fail = [sys.executable, "-c", "raise SystemExit('no kit')"]
    monkeypatch.setattr(speed, "COMMANDS", [(speed.BASELINE, write, "base.gds"), ("jamloom pair", fail, "pair.gds")])
    with pytest.raises(SystemExit) as caught:
        speed.main(["--runs", "1"])
    assert caught.value.code == "speed: jamloom pair failed with exit code 1: no kit"
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("runs", ["0", "-2", "five"])
def test_runs_must_be_a_positive_count(runs, monkeypatch):
    monkeypatch.setattr(speed, "measure", lambda _: pytest.fail("the bench ran"))
    with pytest.raises(SystemExit) as caught:
        speed.main(["--runs", runs])
    assert caught.value.code == 2
