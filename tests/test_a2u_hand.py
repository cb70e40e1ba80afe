import math
import re

import pytest

from jamloom import schematic, study
from jamloom.analysis import settle
from jamloom.analysis.devices import run
from jamloom.analysis.records import read_wrdata

NETLIST = "schematics/a2u.spice"
LOAD = 1e-12
REFERENCE = 1e-6
STANDING = 6 * REFERENCE


def tt():
    return study.load_plan()[1]["tt"]


def value(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    assert found, f"{name} not printed"
    return float(found[-1])


def deck(title, body, point):
    return "\n".join([f"* {title}", study.header(point, NETLIST), f".param vdd={point['vdd']} vmid=1.65 full=0.6",
                      body, ".end", ""])


SUPPLIES = """
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
"""


# SETTLING AGAINST THE OUTPUT CONDUCTANCE

CONDUCTANCE = SUPPLIES + """
vtop top 0 {vmid+full}
vbottom bottom 0 {vmid-full}
xplus vdd vss vmid vbp top bottom vmid vmid vmid vmid vmid vmid top vmid vmid vmid vdd vss outplus a2u
xminus vdd vss vmid vbp top bottom vmid vmid vmid vmid vmid vmid bottom vmid vmid vmid vdd vss outminus a2u
iplus 0 outplus dc 0 ac 1
iminus 0 outminus dc 0 ac 1
.control
set num_threads=1
ac lin 1 1 1
let gplus = 1e6 / real(v(outplus))
let gminus = 1e6 / real(v(outminus))
echo "gplus_us = $&gplus"
echo "gminus_us = $&gminus"
.endc
"""


def test_settle_against_output_conductance(tmp_path):
    point = tt()

    # BENCH
    study.simulate(tmp_path / "bench", "settle.sp", point, NETLIST)
    record = read_wrdata(tmp_path / "bench" / "settle.txt")
    figures = settle.measure_record(tmp_path / "bench" / "settle.txt")
    low, high = float(record["low"][0]), float(record["high"][0])
    band = 1e-3 * figures["band_mv"]

    # CONDUCTANCE AT THE FINAL LEVELS
    # The bench's two units with col closed, each driven by 1 A of AC current into its bus at 1 Hz
    printed = run(tmp_path / "conductance", deck("A2U output conductance", CONDUCTANCE, point), name="run.sp")

    for bus in settle.BUSES:
        conductance = 1e-6 * value(printed, f"g{bus}_us")
        start, final = figures[f"start_{bus}_v"], figures[f"final_{bus}_v"]
        far = low if abs(final - low) > abs(final - high) else high

        # The bus must start at the far end of the range for the row to mean anything.
        assert abs(start - far) < band, f"{bus} bus starts at {start:.4g} V, the far end is {far:.4g} V"

        # HAND FIGURE
        # The step is about 60 % of the range, so the band is reached after ln(step / band), about 4.1 tau
        # rather than the 4.6 tau of a full-range step. The standing 6 uA exceeds g times the step, so
        # the bus does not slew.
        tau = LOAD / conductance
        hand_us = 1e6 * tau * math.log(abs(start - final) / band)
        bench_us = figures[f"settle_{bus}_us"]
        print(f"{bus}: g {1e6 * conductance:.4g} uS, tau {1e9 * tau:.4g} ns, hand {hand_us:.4g} us, "
              f"4.6 tau {4.6e6 * tau:.4g} us, bench {bench_us:.4g} us")
        assert conductance * abs(start - final) < 0.9 * STANDING
        assert 0.6 < bench_us / hand_us < 1.6, f"{bus} bus: bench {bench_us:.4g} us, hand {hand_us:.4g} us"


# SUPPLY CURRENT AGAINST THE BIAS BRANCHES

def supply_devices():
    """Devices with a drain or source on vdd, which carry the A2U's whole supply current."""
    devices = schematic.flatten(study.ROOT / NETLIST, "a2u")
    return [device for device in devices if "vdd" in (device.nodes[0], device.nodes[2])]


def probe(device):
    return f"@n.xunit.{device.name}.n{device.model}[ids]"


def test_supply_devices_are_the_bias_branches():
    names = sorted(device.name.split(".")[-1] for device in supply_devices())
    assert names == sorted(["xfollow"] * 4 + ["xrfollow", "xtail", "xtail", "xmirrorin", "xmirrorout", "xstanding"])


def test_iq_against_bias_branches(tmp_path):
    point = tt()

    # BENCH
    printed = study.simulate(tmp_path / "bench", "iq.sp", point, NETLIST)
    bench_ua = study.iq_figure(printed)

    # OPERATING POINT OF EVERY SUPPLY DEVICE
    devices = supply_devices()
    body = SUPPLIES + "\n".join([
        "xunit vdd vss vmid vbp vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vdd vss out a2u",
        "cbus out 0 1p",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print {probe(device)}" for device in devices),
        ".endc",
    ])
    printed = run(tmp_path / "op", deck("A2U supply devices", body, point), name="run.sp")
    currents = {device.name: abs(value(printed, probe(device))) for device in devices}

    # MIRROR RATIOS ON THE 1 UA REFERENCE
    # The tails copy the 1/2 um reference one to one and the 6/2 um standing source six times.
    for name, mirrored in (("xgrounda.xtail", REFERENCE), ("xgroundb.xtail", REFERENCE), ("xstanding", STANDING)):
        assert 0.7 < currents[name] / mirrored < 1.4, f"{name} carries {1e6 * currents[name]:.3g} uA"

    # SUM OF THE BRANCHES
    # The followers are set by their triode dividers, not by vbp, so their currents come from the op run.
    followers = sum(current for name, current in currents.items() if name.endswith("follow"))
    hand_ua = 1e6 * sum(currents.values())
    print(f"followers {1e6 * followers:.4g} uA, all branches {hand_ua:.4g} uA, bench {bench_ua:.4g} uA")
    assert bench_ua / hand_ua == pytest.approx(1, abs=0.05)
