import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SPICEINIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
SCRATCH = Path(__file__).resolve().parents[2] / "build" / "review"


def corner_deck(text, corner, vdd, temperature):
    text = re.sub(r"^\.lib cornerMOShv\.lib mos_\w+", f".lib cornerMOShv.lib mos_{corner}", text, flags=re.M)
    text = re.sub(r"^\.temp .*", f".temp {temperature}", text, flags=re.M)
    return re.sub(r"^\.param vdd=.*", f".param vdd={vdd}", text, flags=re.M)


def run(deck, case):
    corner, vdd, temperature = case.split(":")
    folder = SCRATCH / deck.stem / f"{corner}_{vdd}_{temperature}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / deck.name).write_text(corner_deck(deck.read_text(), corner, vdd, temperature))
    done = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        env={**os.environ, "PDK": "ihp-sg13g2"},
        capture_output=True,
        text=True,
    )
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    results = [line for line in done.stdout.splitlines() if line.startswith("result ")]
    if done.returncode or not results:
        sys.exit(f"{deck.name} failed at {case}, see {folder / 'ngspice.log'}")
    for line in results:
        print(f"{case} {line}")


if __name__ == "__main__":
    deck = Path(sys.argv[1]).resolve()
    for case in sys.argv[2:]:
        run(deck, case)
