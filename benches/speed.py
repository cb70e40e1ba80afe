import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# EXAMPLES
# The commands of the README, each run as a user runs it, interpreter and kit library load included.
EXAMPLES = [
    ("pair", ["pair", "--dev", "sg13_hv_nmos", "--w", "2", "--l", "0.45", "--nf", "4", "--pattern", "ABBA",
              "--dummies", "1", "-o", "pair.gds"]),
    ("mirror", ["mirror", "--dev", "sg13_hv_pmos", "--ratio", "1:1:2", "--centroid", "-o", "mirror.gds"]),
    ("caparray", ["caparray", "--dev", "cap_cmim", "--units", "4", "--centroid", "--shield", "-o", "caparray.gds"]),
    ("ring", ["ring", "--kind", "ptap", "--around", "pair.gds", "-o", "ring.gds"]),
]


def run(argv, folder):
    env = os.environ | {"PYTHONPATH": str(ROOT)}
    start = time.perf_counter()
    done = subprocess.run([sys.executable, "-m", "jamloom.cli", *argv], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    elapsed = time.perf_counter() - start
    if done.returncode != 0:
        raise SystemExit(f"jamloom {argv[0]} failed: {done.stderr.strip().splitlines()[-1]}")
    return elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Median generation time of each example primitive.")
    parser.add_argument("--runs", type=int, default=5)
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error("--runs must be at least 1")
    times = {name: [] for name, _ in EXAMPLES}
    with tempfile.TemporaryDirectory(prefix="jamloom-speed-") as folder:
        for _ in range(args.runs):
            for name, command in EXAMPLES:
                times[name].append(run(command, folder))
    print(f"| command | median of {args.runs} runs |")
    print("| --- | --- |")
    for name, values in times.items():
        print(f"| jamloom {name} | {statistics.median(values):.2f} s |")


if __name__ == "__main__":
    sys.exit(main())
