import klayout.db as db
import pytest
from drawing import build
from simulate import CAP_SCALE, CMIM_AREA, CMIM_EDGE

from jamloom import kit, schematic
from jamloom.blocks import memory as am2
from jamloom.checks.cells import Cell
from jamloom.prims import row

GOOD = (am2.SCHEMATIC).read_text()


def load(tmp_path, text):
    path = tmp_path / "am2.spice"
    path.write_text(text)
    return schematic.read(path, "am2")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("am2"), "am2")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def texts(path):
    """Every text of a GDS file as (string, layer, purpose, point in um)."""
    layout, top = read(path)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for item in top.begin_shapes_rec(index).each():
            if item.shape().is_text():
                point = item.dtrans() * item.shape().dtext.position()
                found.append((item.shape().text_string, info.layer, info.datatype, point))
    return found


# SIZES FROM THE SCHEMATIC
def test_fingers_carry_schematic_sizes():
    circuit = schematic.read(am2.SCHEMATIC, "am2")
    fingers = [slot for slot in am2.every_slot(circuit) if isinstance(slot, row.Finger)]
    assert {finger.name for finger in fingers} == {name for name in circuit.devices if name != am2.CAPACITOR}
    for finger in fingers:
        device = circuit.device(finger.name)
        assert (finger.w, finger.l) == (device.size("w"), device.size("l"))


def test_changed_size_reaches_the_layout(tmp_path):
    circuit = load(tmp_path, GOOD.replace("w=0.3u l=1u", "w=0.5u l=3u"))
    store = next(slot for slot in am2.slots(circuit, am2.LOWER)
                 if isinstance(slot, row.Finger) and slot.name == "xstore")
    assert (store.w, store.l) == (0.5, 3.0)


def test_each_row_holds_its_own_path():
    circuit = schematic.read(am2.SCHEMATIC, "am2")
    names = [{slot.name for slot in am2.slots(circuit, placement) if isinstance(slot, row.Finger)}
             for placement in (am2.LOWER, am2.UPPER)]
    assert names == [{"xfollow", "xstore"}, {"xreadn", "xreadp", "xsource"}]


@pytest.mark.parametrize("corner", ["bcs", "typ", "wcs"])
def test_hold_capacitance_near_50_fF(corner):
    # 5.5 x 5.5 um: 41.7, 46.3 and 50.8 fF
    cap = schematic.read(am2.SCHEMATIC, "am2").device("xhold")
    w, l = cap.size("w"), cap.size("l")
    assert 40e-15 <= CAP_SCALE[corner] * CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l) <= 60e-15


def test_store_switch_is_one_micron_long():
    assert schematic.read(am2.SCHEMATIC, "am2").device("xstore").size("l") == 1.0


# REFUSED SCHEMATICS
def test_placement_node_off_the_channel(tmp_path):
    circuit = load(tmp_path, GOOD.replace("xstore in st hold vss", "xstore in st far vss"))
    with pytest.raises(schematic.SchematicError, match="xstore"):
        am2.every_slot(circuit)


def test_pmos_bulk_against_its_well_tap(tmp_path):
    circuit = load(tmp_path, GOOD.replace("xfollow vss hold out out", "xfollow vss hold out vdd"))
    with pytest.raises(schematic.SchematicError, match="n-well"):
        am2.every_slot(circuit)


def test_nmos_bulk_off_vss(tmp_path):
    circuit = load(tmp_path, GOOD.replace("xreadn out rd pix vss", "xreadn out rd pix out"))
    with pytest.raises(schematic.SchematicError, match="bulk"):
        am2.every_slot(circuit)


def test_ideal_element_in_the_cell(tmp_path):
    with pytest.raises(schematic.SchematicError, match="not a kit device"):
        load(tmp_path, GOOD.replace(".ends am2", "rleak hold vss 1g\n.ends am2"))


def test_unknown_model(tmp_path):
    with pytest.raises(schematic.SchematicError, match="nokit"):
        load(tmp_path, GOOD.replace("sg13_hv_nmos w=0.3u l=1u", "nokit w=0.3u l=1u"))


def test_missing_subcircuit(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no complete subcircuit"):
        load(tmp_path, GOOD.replace(".ends am2", ""))


# DRAWN CELL
METAL2, METAL3 = kit.LAYERS["Metal2"][0], kit.LAYERS["Metal3"][0]


def test_cell_within_80_square_micron(built):
    _, top = read(built)
    box = top.dbbox()
    assert box.width() * box.height() <= 80.0


def test_ports_leave_the_bottom_edge_on_metal3(built):
    _, top = read(built)
    bottom = top.dbbox().bottom
    labels = {text: point for text, layer, purpose, point in texts(built)
              if (layer, purpose) == (METAL3, kit.TEXT_PURPOSE)}
    for port in schematic.read(am2.SCHEMATIC, "am2").ports:
        assert port in labels, port
        assert labels[port].y - bottom <= 0.2, port


def test_hold_is_a_label_without_pin(built):
    found = [(layer, purpose, point) for text, layer, purpose, point in texts(built) if text == "hold"]
    assert [(layer, purpose) for layer, purpose, _ in found] == [(METAL2, kit.TEXT_PURPOSE)]

    layout, top = read(built)
    point = found[0][2].to_itype(layout.dbu)
    pins = db.Region(top.begin_shapes_rec(layout.layer(METAL2, kit.PIN_PURPOSE)))
    assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_only_quiet_nets_cross_hold_in_metal3(built):
    cell = Cell(built)
    hold = [net for net in cell.nets.each() if "hold" in cell.nets.names(net)]
    assert len(hold) == 1
    track = cell.nets.shapes(hold[0], "Metal2")
    assert not track.is_empty()
    crossing = [cell.nets.names(net) for net in cell.nets.overlapping("Metal3", track)
                if net.cluster_id != hold[0].cluster_id]
    assert crossing
    assert all(names and names <= {"vdd", "vss", "pix", "vbp"} for names in crossing), crossing
