import pytest
from simulate import CAP_SCALE, CMIM_AREA, CMIM_EDGE

from jamloom import schematic
from jamloom.blocks import memory as am2
from jamloom.prims import row

GOOD = (am2.SCHEMATIC).read_text()


def load(tmp_path, text):
    path = tmp_path / "am2.spice"
    path.write_text(text)
    return schematic.read(path, "am2")


# SIZES FROM THE SCHEMATIC
def test_fingers_carry_schematic_sizes():
    circuit = schematic.read(am2.SCHEMATIC, "am2")
    fingers = [slot for slot in am2.slots(circuit) if isinstance(slot, row.Finger)]
    assert {finger.name for finger in fingers} == {name for name in circuit.devices if name != am2.CAPACITOR}
    for finger in fingers:
        device = circuit.device(finger.name)
        assert (finger.w, finger.l) == (device.size("w"), device.size("l"))


def test_changed_size_reaches_the_layout(tmp_path):
    circuit = load(tmp_path, GOOD.replace("w=0.3u l=2u", "w=0.5u l=3u"))
    store = next(slot for slot in am2.slots(circuit) if isinstance(slot, row.Finger) and slot.name == "xstore")
    assert (store.w, store.l) == (0.5, 3.0)


def test_hold_capacitance_at_least_100_fF_at_bcs():
    cap = schematic.read(am2.SCHEMATIC, "am2").device("xhold")
    w, l = cap.size("w"), cap.size("l")
    assert CAP_SCALE["bcs"] * CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l) >= 100e-15


def test_store_switch_is_two_micron_long():
    assert schematic.read(am2.SCHEMATIC, "am2").device("xstore").size("l") >= 2.0


# REFUSED SCHEMATICS
def test_placement_node_off_the_channel(tmp_path):
    circuit = load(tmp_path, GOOD.replace("xstore in st hold vss", "xstore far st hold vss"))
    with pytest.raises(schematic.SchematicError, match="xstore"):
        am2.slots(circuit)


def test_pmos_bulk_against_its_well_tap(tmp_path):
    circuit = load(tmp_path, GOOD.replace("xfollow vss hold out out", "xfollow vss hold out vdd"))
    with pytest.raises(schematic.SchematicError, match="n-well"):
        am2.slots(circuit)


def test_nmos_bulk_off_vss(tmp_path):
    circuit = load(tmp_path, GOOD.replace("xreadn out rd pix vss", "xreadn out rd pix out"))
    with pytest.raises(schematic.SchematicError, match="bulk"):
        am2.slots(circuit)


def test_ideal_element_in_the_cell(tmp_path):
    with pytest.raises(schematic.SchematicError, match="not a kit device"):
        load(tmp_path, GOOD.replace(".ends am2", "rleak hold vss 1g\n.ends am2"))


def test_unknown_model(tmp_path):
    with pytest.raises(schematic.SchematicError, match="nokit"):
        load(tmp_path, GOOD.replace("sg13_hv_nmos w=0.3u l=2u", "nokit w=0.3u l=2u"))


def test_missing_subcircuit(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no complete subcircuit"):
        load(tmp_path, GOOD.replace(".ends am2", ""))
