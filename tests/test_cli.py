import subprocess
import sys

import klayout.db as db
import pytest

from drawing import ROOT, environment, gates
from jamloom import schematic
from jamloom.prims import netlist
from jamloom.prims.mirror import centred, pattern

PAIR = ["pair", "--dev", "sg13_hv_nmos", "--w", "2", "--l", "0.45", "--nf", "4", "--pattern", "ABBA", "--dummies", "1"]
MIRROR = ["mirror", "--dev", "sg13_hv_pmos", "--ratio", "1:1:2", "--centroid"]
CAPARRAY = ["caparray", "--dev", "cap_cmim", "--units", "4", "--centroid", "--shield"]


def jamloom(tmp_path, *argv):
    return subprocess.run([sys.executable, "-m", "jamloom.cli", *argv], capture_output=True, text=True,
                          cwd=tmp_path, env=environment(), timeout=300)


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def refused(tmp_path, *argv):
    """Exit code 2, one line on stderr that names the command, and no file written."""
    done = jamloom(tmp_path, *argv)
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("jamloom")
    assert files(tmp_path) == [], files(tmp_path)
    return lines[0]


def kit_warnings(done):
    lines = (done.stdout + done.stderr).splitlines()
    return [line for line in lines if line.startswith("Warning:") or "psutil" in line]


# WRITTEN FILES
def test_pair_writes_gds_and_netlist_into_build(tmp_path):
    done = jamloom(tmp_path, *PAIR)
    assert done.returncode == 0, done.stderr
    assert "wrote build/pair.gds" in done.stdout and "wrote build/pair.spice" in done.stdout
    assert gates(tmp_path / "build" / "pair.gds")[:2] == ("pair", 6)
    circuit = schematic.read(tmp_path / "build" / "pair.spice", "pair")
    assert len(circuit.devices) == 6


def test_mirror_centroid_netlist(tmp_path):
    done = jamloom(tmp_path, *MIRROR, "-o", "out/mirror_112.gds")
    assert done.returncode == 0, done.stderr
    assert gates(tmp_path / "out" / "mirror_112.gds")[:2] == ("mirror_112", 10)
    circuit = schematic.read(tmp_path / "out" / "mirror_112.spice", "mirror_112")
    drains = [device.nodes[0] for device in circuit.devices.values()]
    assert (drains.count("d"), drains.count("o1"), drains.count("o2"), drains.count("vdd")) == (2, 2, 4, 2)


def test_caparray_netlist_halves(tmp_path):
    done = jamloom(tmp_path, *CAPARRAY, "-o", "caparray_4.gds")
    assert done.returncode == 0, done.stderr
    circuit = schematic.read(tmp_path / "caparray_4.spice", "caparray_4")
    assert circuit.ports == ["a", "b", "c", "vss"]
    assert sorted(device.nodes[0] for device in circuit.devices.values()) == ["a", "a", "b", "b"]


def test_ring_around_a_pair(tmp_path):
    assert jamloom(tmp_path, *PAIR, "-o", "pair_abba.gds").returncode == 0
    done = jamloom(tmp_path, "ring", "--kind", "ptap", "--around", "pair_abba.gds", "-o", "ring_pair.gds")
    assert done.returncode == 0, done.stderr
    assert gates(tmp_path / "ring_pair.gds")[:2] == ("ring_pair", 6)
    circuit = schematic.read(tmp_path / "ring_pair.spice", "ring_pair")
    assert circuit.ports == ["da", "db", "ga", "gb", "s", "vss"]


def test_ntap_ring_adds_its_net_as_a_port():
    text = netlist.pair("pair", "sg13_hv_nmos", 2, 0.45, "ABBA", 1)
    _, ports, devices = netlist.subcircuit(netlist.ring("ring", text, "ntap", "vdd"))
    assert ports[-1] == "vdd" and len(devices) == 6


# KIT LIBRARY
# The kit's PCell library warns once for each PCell it registers when psutil is missing, which reads as a fault.
def test_pair_prints_no_kit_warning(tmp_path):
    done = jamloom(tmp_path, *PAIR)
    assert done.returncode == 0, done.stderr
    assert kit_warnings(done) == [], done.stdout + done.stderr
    assert done.stderr == ""


def test_klayout_prints_no_kit_warning(tmp_path):
    script = tmp_path / "draw.py"
    script.write_text(f"import sys\nsys.path.insert(0, {str(ROOT)!r})\nfrom jamloom import prims\n"
                      f"prims.pair('sg13_hv_nmos', 2, 0.45, 4, 'ABBA', 1, out={str(tmp_path / 'pair.gds')!r})\n")
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, cwd=tmp_path,
                          env=environment(), timeout=300)
    assert done.returncode == 0, done.stderr
    assert kit_warnings(done) == [], done.stdout + done.stderr


# PATTERNS
def test_mirror_centroid_pattern():
    assert pattern((1, 1, 2)) == "CABCCBAC"
    assert centred("CABCCBAC")[0]
    assert pattern((1, 1, 2), centroid=False) == "ABCC"
    assert not centred("ABCC")[0]


# BAD INPUT
def test_unknown_device(tmp_path):
    assert "nokit" in refused(tmp_path, "pair", "--dev", "nokit", *PAIR[3:])


def test_mirror_unknown_device(tmp_path):
    assert "nokit" in refused(tmp_path, "mirror", "--dev", "nokit", "--ratio", "1:1:2")


def test_caparray_of_a_transistor(tmp_path):
    assert "sg13_hv_nmos" in refused(tmp_path, "caparray", "--dev", "sg13_hv_nmos", "--units", "4")


def test_width_past_kit_maximum(tmp_path):
    line = refused(tmp_path, "pair", "--dev", "sg13_hv_nmos", "--w", "10.5", *PAIR[5:])
    assert "w = 10.5" in line


def test_length_under_kit_minimum(tmp_path):
    assert "l = 0.44" in refused(tmp_path, *MIRROR[:5], "--dev", "sg13_hv_nmos", "--l", "0.44")


def test_width_not_a_number(tmp_path):
    assert "wide" in refused(tmp_path, "pair", "--dev", "sg13_hv_nmos", "--w", "wide", *PAIR[5:])


def test_pattern_letters_not_the_devices(tmp_path):
    assert "C" in refused(tmp_path, *PAIR[:9], "--pattern", "ABCA")


def test_unbalanced_pattern_without_the_option(tmp_path):
    assert "centroid" in refused(tmp_path, *PAIR[:9], "--pattern", "AABB")


@pytest.mark.parametrize("ratio", ["1:0", "1:x", "2", "1:-1", ":"])
def test_bad_ratio(tmp_path, ratio):
    assert ratio in refused(tmp_path, "mirror", "--dev", "sg13_hv_pmos", "--ratio", ratio)


@pytest.mark.parametrize("units", ["6", "2", "3", "0"])
def test_units_that_cannot_be_centred(tmp_path, units):
    refused(tmp_path, "caparray", "--dev", "cap_cmim", "--units", units, "--centroid")


def test_odd_units_without_centroid(tmp_path):
    refused(tmp_path, "caparray", "--dev", "cap_cmim", "--units", "3")


def test_ring_kind(tmp_path):
    assert "nwell" in refused(tmp_path, "ring", "--kind", "nwell", "--around", "pair.gds")


def test_ring_around_missing_gds(tmp_path):
    assert "pair.gds" in refused(tmp_path, "ring", "--kind", "ptap", "--around", "pair.gds")


def test_ring_around_gds_with_no_cell(tmp_path):
    folder = tmp_path / "input"
    folder.mkdir()
    db.Layout().write(str(folder / "empty.gds"))
    (folder / "empty.spice").write_text(".subckt empty a\n.ends empty\n")
    done = jamloom(tmp_path, "ring", "--kind", "ptap", "--around", "input/empty.gds", "-o", "ring.gds")
    assert done.returncode == 2
    assert "no cell" in done.stderr.strip().splitlines()[-1]
    assert not (tmp_path / "ring.gds").exists() and not (tmp_path / "ring.spice").exists()


def test_ring_around_garbled_gds(tmp_path):
    folder = tmp_path / "input"
    folder.mkdir()
    (folder / "garbled.gds").write_text("not a layout\n")
    (folder / "garbled.spice").write_text(".subckt garbled a\n.ends garbled\n")
    done = jamloom(tmp_path, "ring", "--kind", "ptap", "--around", "input/garbled.gds", "-o", "ring.gds")
    assert done.returncode == 2
    assert "garbled.gds" in done.stderr.strip().splitlines()[-1]
    assert not (tmp_path / "ring.gds").exists()


def test_missing_option(tmp_path):
    assert "--dev" in refused(tmp_path, "pair", "--w", "2")
