import argparse
import math
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
JAMLOOM = [sys.executable, "-m", "jamloom.cli"]
TIMEOUT = 300

# COMMANDS
# Each command as a user runs it, interpreter start and kit library load included, with the file it writes.
# The baseline comes first, and every round runs all of them, so machine load falls on the baseline too.
BASELINE = "klayout one_pcell.py"
COMMANDS = [
    (BASELINE, [KLAYOUT, "-zz", "-r", str(ROOT / "benches" / "one_pcell.py"), "-rd", "out=one_pcell.gds"],
     "one_pcell.gds"),
    ("jamloom pair", [*JAMLOOM, "pair", "--dev", "sg13_hv_nmos", "--w", "2", "--l", "0.45", "--nf", "4",
                      "--pattern", "ABBA", "--dummies", "1", "-o", "pair.gds"], "pair.gds"),
    ("jamloom mirror", [*JAMLOOM, "mirror", "--dev", "sg13_hv_pmos", "--ratio", "1:1:2", "--centroid",
                        "-o", "mirror.gds"], "mirror.gds"),
    ("jamloom caparray", [*JAMLOOM, "caparray", "--dev", "cap_cmim", "--units", "4", "--centroid", "--shield",
                          "-o", "caparray.gds"], "caparray.gds"),
    ("jamloom ring", [*JAMLOOM, "ring", "--kind", "ptap", "--around", "pair.gds", "-o", "ring.gds"], "ring.gds"),
    # the Makefile's rule for build/gds/am2.gds
    ("klayout build.py cell=am2", [KLAYOUT, "-zz", "-r", str(ROOT / "jamloom" / "layout" / "build.py"),
                                   "-rd", "cell=am2", "-rd", "out=am2.gds"], "am2.gds"),
]


class BenchError(Exception):
    pass


# RUNS
def reason(done):
    """The line of a failed run that says why: KLayout's ERROR line, else the last line it wrote."""
    for line in done.stderr.splitlines():
        if line.startswith("ERROR:"):
            return line.strip()
    for text in (done.stderr, done.stdout):
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        if lines:
            return lines[-1]
    return "no output"


def run(name, argv, output, folder):
    target = Path(folder) / output
    target.unlink(missing_ok=True)
    env = os.environ | {"PYTHONPATH": str(ROOT)}

    start = time.perf_counter()
    try:
        done = subprocess.run(argv, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} took over {TIMEOUT} s") from None
    except OSError as error:
        raise BenchError(f"{name} did not start: {error}") from None
    elapsed = time.perf_counter() - start

    if done.returncode != 0:
        raise BenchError(f"{name} failed with exit code {done.returncode}: {reason(done)}")

    # KLayout exits 0 when a script ends in a SystemExit with a message, so a run counts only with its file.
    if not target.is_file() or target.stat().st_size == 0:
        raise BenchError(f"{name} exited 0 but wrote no {output}: {reason(done)}")
    return elapsed


def measure(runs):
    times = {name: [] for name, _, _ in COMMANDS}
    with tempfile.TemporaryDirectory(prefix="jamloom-speed-") as folder:
        for _ in range(runs):
            for name, argv, output in COMMANDS:
                times[name].append(run(name, argv, output, folder))
    return times


# TABLE
def medians(times, runs):
    """Median of each command's times, refused unless every command has runs positive times."""
    names = [name for name, _, _ in COMMANDS]
    unknown = sorted(set(times) - set(names))
    if unknown:
        raise BenchError(f"times for unknown commands: {', '.join(unknown)}")
    result = {}
    for name in names:
        values = times.get(name)
        if values is None:
            raise BenchError(f"no times for {name}")
        if len(values) != runs:
            raise BenchError(f"{name} has {len(values)} times for {runs} runs")
        for value in values:
            number = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not number or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{name} has a time of {value!r}, not a positive number of seconds")
        result[name] = statistics.median(values)
    return result


def table(times, runs):
    found = medians(times, runs)
    baseline = found[BASELINE]
    count = "1 run" if runs == 1 else f"{runs} runs"
    lines = [f"| command | median of {count} | ratio to {BASELINE} |", "| --- | --- | --- |"]
    for name, median in found.items():
        lines.append(f"| {name} | {median:.2f} s | {median / baseline:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Median generation time of each example primitive and of am2, "
                                                 "and its ratio to one PCell placed by a bare KLayout run.")
    parser.add_argument("--runs", type=int, default=5)
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error("--runs must be at least 1")

    try:
        lines = table(measure(args.runs), args.runs)
    except BenchError as error:
        raise SystemExit(f"speed: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
