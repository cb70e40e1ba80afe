import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from jamloom import schematic
from jamloom.analysis import droop

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# cmim edge capacitance of the kit's model, F per um of perimeter
CMIM_EDGE = 40e-18
CMIM_AREA = 1.5e-15
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "pe.limits.toml").read_text())
    return next(entry for entry in limits["corner"] if entry["name"] == name)


def header(point):
    cap = point.get("cap", "typ")
    return "\n".join([
        f".lib cornerMOShv.lib mos_{point['process']}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {point['temp']}",
        f".include {ROOT / 'schematics' / 'am2.spice'}",
    ])


def ngspice(folder, deck):
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=300)
    assert done.returncode == 0 and "Error" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def value(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    assert found, f"{name} not printed"
    return float(found[-1])


def test_saturated_case_against_leakage_hand_calculation(tmp_path):
    point = corner("slow")
    memory = schematic.read(ROOT / "schematics" / "am2.spice", "am2")

    # BENCH AT THE SLOW CORNER
    bench = (ROOT / "benches" / "droop.sp").read_text().split("\n", 1)
    deck = f"{bench[0]}\n{header(point)}\n{bench[1]}".replace(".end\n", f".param vdd={point['vdd']}\n.end\n")
    (tmp_path / "bench").mkdir()
    printed = ngspice(tmp_path / "bench", deck)
    _, cases = droop.measure(tmp_path / "bench" / "droop.txt")
    level = value(printed, "store225")

    # OFF SWITCH AT ITS OPERATING POINT
    switch = memory.device("xstore")
    leak = "\n".join([
        "* store switch off, far side at 0 V",
        header(point),
        f"xswitch far 0 hold 0 sg13_hv_nmos w={switch.params['w']} l={switch.params['l']} ng=1",
        "vfar far 0 0",
        f"vhold hold 0 {level}",
        ".control",
        "set num_threads=1",
        "op",
        "print -i(vhold)",
        ".endc",
        ".end",
    ])
    (tmp_path / "leak").mkdir()
    current = value(ngspice(tmp_path / "leak", leak), r"-i\(vhold\)")

    # HAND FIGURE
    # The hold node loses I t / C; the follower passes it to pix at a gain near one.
    cap = memory.device("xhold")
    w, l = cap.size("w"), cap.size("l")
    hold = CAP_SCALE[point["cap"]] * CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l)
    hand_mv = 1e3 * abs(current) * 100e-6 / hold

    bench_mv = cases["225_lo"]
    print(f"hand {hand_mv:.4g} mV from {current:.4g} A on {hold:.4g} F, bench {bench_mv:.4g} mV")
    assert current > 0, "the hold node should lose charge to a far side at 0 V"
    assert 0.7 < bench_mv / hand_mv < 1.4, f"bench {bench_mv:.4g} mV, hand {hand_mv:.4g} mV"
