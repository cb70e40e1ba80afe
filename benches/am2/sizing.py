import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Each variant runs in a copy of these, so that the project's own schematic stays as drawn.
COPIED = ["schematics", "benches", "signoff", "jamloom"]

# BENCHES AND CORNERS
RUNS = [
    ("holdstep", "tt,slow,fast,sf_hot,fs_cold"),
    ("droop", "slow,sf_hot"),
    ("framehold", "sf_hot"),
    ("frontend", "tt,slow,fast,sf_hot,fs_cold"),
]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")


def variant(text, length, width, height):
    """The am2 schematic with another store switch length and hold plate."""
    text, switched = re.subn(r"^(xstore .* l=)\S+(u ng=1)$", rf"\g<1>{length}\g<2>", text, flags=re.M)
    text, plated = re.subn(r"^(xhold hold vss cap_cmim )w=\S+ l=\S+$", rf"\1w={width}u l={height}u", text, flags=re.M)
    if switched != 1 or plated != 1:
        raise SystemExit("the am2 schematic has no single xstore or xhold line to change")
    return text


def run(folder, bench, corners):
    done = subprocess.run(["signoff", "sim", "signoff/pe.toml", bench, "--corner", corners, "--schematic"],
                          cwd=folder, capture_output=True, text=True, timeout=1800)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == bench:
            pairs = (item.split("=") for item in match.group(3).split(", "))
            figures[match.group(2)] = {name: float(value) for name, value in pairs}
    if done.returncode != 0 or not figures:
        raise SystemExit(f"signoff sim {bench} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Store switch length and hold plate of am2, swept on the schematic.")
    parser.add_argument("variants", nargs="+", help="LENGTH:WIDTHxHEIGHT in um, such as 1:5.7x5.7")
    args = parser.parse_args(argv)
    for text in args.variants:
        match = re.fullmatch(r"([\d.]+):([\d.]+)x([\d.]+)", text)
        if not match:
            parser.error(f"{text!r} is not LENGTH:WIDTHxHEIGHT")
        length, width, height = match.groups()
        with tempfile.TemporaryDirectory(prefix="jamloom-sizing-") as folder:
            folder = Path(folder)
            for name in COPIED:
                shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
            (folder / ".venv").symlink_to(ROOT / ".venv")
            schematic = folder / "schematics" / "am2.spice"
            schematic.write_text(variant(schematic.read_text(), length, width, height))
            for bench, corners in RUNS:
                for corner, figures in run(folder, bench, corners).items():
                    shown = ", ".join(f"{name}={value:.4g}" for name, value in figures.items()
                                      if not name.startswith("store") and "_lo_" not in name and "_hi_" not in name)
                    print(f"{text} {bench} {corner}: {shown}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
