import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from drawing import build, environment
from jamloom import kit
from jamloom.checks import centroid, shields
from jamloom.checks.cells import Cell, CheckError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "checks"
PRIMS = ROOT / "jamloom" / "prims" / "layout.toml"
BLOCKS = ROOT / "jamloom" / "blocks" / "layout.toml"

# COMMANDS
# The same commands as the Makefile's rules of the signed-off primitives.
PAIR = ["pair", "--dev", "sg13_hv_nmos", "--w", "2", "--l", "0.45", "--nf", "4", "--dummies", "1"]
MIRROR = ["mirror", "--dev", "sg13_hv_pmos", "--ratio", "1:1:2"]
CAPARRAY = ["caparray", "--dev", "cap_cmim", "--units", "4", "--centroid"]


def run(folder, arguments):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, *arguments], capture_output=True, text=True, env=environment(),
                          cwd=folder, timeout=300)
    assert done.returncode == 0, done.stderr
    return done


def draw(folder, name, *arguments):
    out = folder / f"{name}.gds"
    run(folder, ["-m", "jamloom.cli", *arguments, "-o", str(out)])
    return out


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signed")
    cells = {
        "pair_abba": draw(folder, "pair_abba", *PAIR, "--pattern", "ABBA"),
        "mirror_112": draw(folder, "mirror_112", *MIRROR, "--centroid"),
        "caparray_4": draw(folder, "caparray_4", *CAPARRAY, "--shield"),
        "am2": build(folder, "am2"),
    }
    cells["ring_pair"] = draw(folder, "ring_pair", "ring", "--kind", "ptap", "--around", str(cells["pair_abba"]))
    return cells


def checked(check, table, *paths, capsys):
    status = check.main(["--table", str(table), *map(str, paths)])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


def edited(folder, table, cell, old=None, new=None):
    """Copy of a committed table with one change inside the entry of cell, or without that entry."""
    text = table.read_text()
    start = text.index(f"[{cell}]")
    end = text.find("\n[", start)
    end = len(text) if end < 0 else end + 1
    entry = text[start:end]
    if old is None:
        entry = ""
    else:
        assert old in entry
        entry = entry.replace(old, new)
    out = folder / f"{table.parent.name}_{cell}.toml"
    out.write_text(text[:start] + entry + text[end:])
    return out


def erase(source, target, layers, strip):
    """Flattened copy of a GDS with a strip (um) cut out of the named layers."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)
    cut = db.Region(strip.to_itype(layout.dbu))
    for name in layers:
        shapes = top.shapes(layout.find_layer(*kit.LAYERS[name]))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target


SIGNED = [("pair_abba", PRIMS), ("mirror_112", PRIMS), ("caparray_4", PRIMS), ("ring_pair", PRIMS), ("am2", BLOCKS)]


# CENTROID: SIGNED CELLS
@pytest.mark.parametrize("cell, table", SIGNED)
def test_signed_cells_pass_centroid(signed, capsys, cell, table):
    status, lines, error = checked(centroid, table, signed[cell], capsys=capsys)
    assert status == 0, lines + [error]
    assert lines == [lines[0]] and lines[0].startswith(f"pass: {cell}: ")


# CENTROID: UNEQUAL POSITIONS
@pytest.mark.parametrize("pattern", ["AABB", "BBAA"])
def test_unbalanced_pair_fails(tmp_path, capsys, pattern):
    pair = draw(tmp_path, "pair_abba", *PAIR, "--pattern", pattern, "--unbalanced")
    status, lines, _ = checked(centroid, PRIMS, pair, capsys=capsys)
    assert status == 1
    assert lines == [lines[0]] and lines[0].startswith("fail: pair_abba: da, db differ by 3.4600 um in x,")


def test_mirror_without_centroid_fails(tmp_path, capsys):
    mirror = draw(tmp_path, "mirror_112", *MIRROR)
    status, lines, _ = checked(centroid, PRIMS, mirror, capsys=capsys)
    assert status == 1
    assert lines[0].startswith("fail: mirror_112: d, o1, o2 differ by")


def test_caparray_without_centroid_fails(tmp_path, capsys):
    caps = draw(tmp_path, "caparray_4", "caparray", "--dev", "cap_cmim", "--units", "4", "--shield")
    status, lines, _ = checked(centroid, PRIMS, caps, capsys=capsys)
    assert status == 1
    assert lines[0].startswith("fail: caparray_4: a, b differ by 14.0000 um in x")


# CENTROID: COMPARISON
@pytest.mark.parametrize("centres", [
    {"A": (0.0, 0.0), "B": (1.0, 0.0)},
    {"A": (1.0, 0.0), "B": (0.0, 0.0)},
])
def test_offcentre_in_either_order(centres):
    assert centroid.offcentre(centres, kit.GRID) == {"x": 1.0}


@pytest.mark.parametrize("offset, over", [(0.0051, True), (0.0049, False), (kit.GRID, False)])
@pytest.mark.parametrize("axis", [0, 1])
def test_offcentre_at_one_grid_step(offset, over, axis):
    moved = [2.0, 3.0]
    moved[axis] += offset
    found = centroid.offcentre({"A": (2.0, 3.0), "B": tuple(moved)}, kit.GRID)
    assert bool(found) == over
    if over:
        assert found == {"xy"[axis]: pytest.approx(offset, abs=1e-12)}


def test_offcentre_of_three_takes_the_widest_spread():
    assert centroid.offcentre({"A": (0, 0), "B": (7, 3), "C": (2, -2)}, 1) == {"x": 7, "y": 5}


def test_area_weighted_centroid_by_hand():
    # Box of 4 at (1, 1) and box of 1 at (10.5, 0.5): x = (4 + 10.5) / 5, y = (4 + 0.5) / 5
    boxes = [db.Polygon(db.Box(0, 0, 2, 2)), db.Polygon(db.Box(10, 0, 11, 1))]
    assert centroid.centroid(boxes) == (Fraction(29, 10), Fraction(9, 10))

    # 6 x 6 box at (3, 3) less a 2 x 2 hole at (2, 2): x = y = (36 * 3 - 4 * 2) / 32
    ring = db.Polygon(db.Box(0, 0, 6, 6))
    ring.insert_hole(db.Box(1, 1, 3, 3))
    assert centroid.centroid([ring]) == (Fraction(100, 32), Fraction(100, 32))


# CENTROID: TABLE AGAINST LAYOUT
@pytest.mark.parametrize("group, message", [
    ('["da", "dc"]', "dc of group da, dc has no gate or MIM plate"),
    ('["da"]', "group da has fewer than two members"),
    ('["da", "da"]', "group da has fewer than two members"),
    ('["da", "s"]', "joins da and s"),
])
def test_group_against_layout_fails(signed, tmp_path, capsys, group, message):
    table = edited(tmp_path, PRIMS, "pair_abba", '["da", "db"]', group)
    status, lines, _ = checked(centroid, table, signed["pair_abba"], capsys=capsys)
    assert status == 1
    assert any(line.startswith("fail: pair_abba: ") and message in line for line in lines), lines


def test_centroid_cell_without_entry_fails(signed, tmp_path, capsys):
    table = edited(tmp_path, PRIMS, "pair_abba")
    status, lines, _ = checked(centroid, table, signed["pair_abba"], signed["mirror_112"], capsys=capsys)
    assert status == 1
    assert lines[0] == f"fail: pair_abba: no entry in {table}"
    assert lines[1].startswith("pass: mirror_112: ")


# CENTROID: HAND CALCULATION
# Each finger is 1.13 um of Activ (0.34 + 0.45 + 0.34) and the row leaves 0.6 um between fingers,
# so the gates sit at x = 0.565 + 1.73 k um for finger k, with one dummy at k = 0 and k = 5.
PITCH = 1.13 + 0.6
FINGERS = [0.565 + PITCH * k for k in range(6)]


def group_centres(path, group=("da", "db")):
    cell = Cell(path)
    found, joined = centroid.members(cell, group)
    assert not joined
    return {member: tuple(cell.um(value) for value in centroid.centroid(polygons)) for member, polygons in found.items()}


def test_abba_centroids_against_finger_positions(signed):
    cell = Cell(signed["pair_abba"])
    drawn = sorted(cell.um(gate.bbox().center().x) for gate in cell.gates().each())
    assert drawn == pytest.approx(FINGERS, abs=1e-9)

    # A on fingers 1 and 4, B on 2 and 3: (2.295 + 7.485) / 2 = (4.025 + 5.755) / 2 = 4.890 um
    centres = group_centres(signed["pair_abba"])
    assert centres["da"][0] == pytest.approx((FINGERS[1] + FINGERS[4]) / 2, abs=1e-9)
    assert centres["db"][0] == pytest.approx((FINGERS[2] + FINGERS[3]) / 2, abs=1e-9)
    assert centres["da"][0] == pytest.approx(4.890, abs=1e-9)
    assert centres["da"][1] == centres["db"][1] == pytest.approx(1.0, abs=1e-9)


def test_aabb_centroids_two_pitches_apart(tmp_path):
    # A on fingers 1 and 2 at 3.160 um, B on 3 and 4 at 6.620 um: 3.460 um = 2 x 1.730 um
    centres = group_centres(draw(tmp_path, "pair_abba", *PAIR, "--pattern", "AABB", "--unbalanced"))
    assert centres["da"][0] == pytest.approx((FINGERS[1] + FINGERS[2]) / 2, abs=1e-9)
    assert centres["db"][0] - centres["da"][0] == pytest.approx(2 * PITCH, abs=1e-9)


# SHIELDS: SIGNED CELLS
@pytest.mark.parametrize("cell, table", SIGNED)
def test_signed_cells_pass_shields(signed, capsys, cell, table):
    status, lines, error = checked(shields, table, signed[cell], capsys=capsys)
    assert status == 0, lines + [error]
    assert lines == [lines[0]] and lines[0].startswith(f"pass: {cell}: ")


# SHIELDS: PLANTED FAULTS
def test_ring_call_dropped_is_absent(tmp_path, capsys):
    unringed = draw(tmp_path, "ring_pair", *PAIR, "--pattern", "ABBA")
    status, lines, _ = checked(shields, PRIMS, unringed, capsys=capsys)
    assert status == 1
    assert lines == ["fail: ring_pair: ptap ring on vss is absent: no ptap diffusion closes round the devices"]


def cut_ring(signed, folder):
    """The signed ring_pair with a 0.5 um gap through the middle of its left bar."""
    cell = Cell(signed["ring_pair"])
    ring = next(polygon for polygon in shields.taps(cell, "ptap").each() if polygon.holes())
    box = ring.bbox().to_dtype(cell.dbu)
    middle = box.center().y
    strip = db.DBox(box.left - 0.1, middle - 0.25, box.left + 0.78 + 0.1, middle + 0.25)
    return erase(signed["ring_pair"], folder / "ring_pair.gds", ["Activ", "Metal1"], strip)


def test_gap_in_ring_is_open(signed, tmp_path, capsys):
    status, lines, _ = checked(shields, PRIMS, cut_ring(signed, tmp_path), capsys=capsys)
    assert status == 1
    assert lines == ["fail: ring_pair: ptap ring on vss is open: its diffusion lies on all four sides "
                     "but does not close round the devices"]


def test_ring_on_another_net_is_not_tied(signed, tmp_path, capsys):
    table = edited(tmp_path, PRIMS, "ring_pair", 'net = "vss"', 'net = "vdd"')
    status, lines, _ = checked(shields, table, signed["ring_pair"], capsys=capsys)
    assert status == 1
    assert lines == ["fail: ring_pair: ptap ring on vdd is not tied to vdd: its metal carries only vss"]


def test_caparray_without_shield_fails(tmp_path, capsys):
    caps = draw(tmp_path, "caparray_4", *CAPARRAY)
    status, lines, _ = checked(shields, PRIMS, caps, capsys=capsys)
    assert status == 1
    assert lines == [
        "fail: caparray_4: ptap ring on vss is absent: no ptap diffusion closes round the devices",
        "fail: caparray_4: Metal4 plane on vss is absent: no Metal4 lies under the MIM",
    ]


def test_entry_removed_fails(signed, tmp_path, capsys):
    table = edited(tmp_path, PRIMS, "ring_pair")
    status, lines, _ = checked(shields, table, signed["pair_abba"], signed["ring_pair"], capsys=capsys)
    assert status == 1
    assert lines == ["pass: pair_abba: no ring or plane listed", f"fail: ring_pair: no entry in {table}"]


def test_unlisted_ring_fails(signed, tmp_path, capsys):
    table = edited(tmp_path, PRIMS, "ring_pair", 'rings = [{kind = "ptap", net = "vss"}]', "rings = []")
    status, lines, _ = checked(shields, table, signed["ring_pair"], capsys=capsys)
    assert status == 1
    assert lines[0].startswith("fail: ring_pair: a closed ptap ring round the devices")


def test_plane_on_another_net_fails(signed, tmp_path, capsys):
    table = edited(tmp_path, PRIMS, "caparray_4", 'layer = "Metal4", net = "vss"', 'layer = "Metal4", net = "vdd"')
    status, lines, _ = checked(shields, table, signed["caparray_4"], capsys=capsys)
    assert status == 1
    assert lines == ["fail: caparray_4: Metal4 plane on vdd is not on vdd: its Metal4 under the MIM carries only vss"]


def test_plane_on_another_layer_is_absent(signed, tmp_path, capsys):
    table = edited(tmp_path, PRIMS, "caparray_4", 'layer = "Metal4"', 'layer = "Metal3"')
    status, lines, _ = checked(shields, table, signed["caparray_4"], capsys=capsys)
    assert status == 1
    assert lines == ["fail: caparray_4: Metal3 plane on vss is absent: no Metal3 lies under the MIM"]


def test_slot_in_plane_leaves_the_mim_uncovered(signed, tmp_path, capsys):
    # A 1 um slot across the first 5 x 5 um unit uncovers 5 um2 of MIM
    slotted = erase(signed["caparray_4"], tmp_path / "caparray_4.gds", ["Metal4"], db.DBox(2.0, -10.0, 3.0, 20.0))
    status, lines, _ = checked(shields, PRIMS, slotted, capsys=capsys)
    assert status == 1
    assert lines == ["fail: caparray_4: Metal4 plane on vss does not cover the MIM: 5.000 um2 of it lies outside the plane"]


# SHIELDS: PLANE OVER ONE NET
# The hold track of am2 runs in Metal2 under shields on vss in Metal3 and Metal4, and climbs through
# both at its landing near x = 7 um.
def test_am2_shield_covers_hold(signed, capsys):
    status, lines, _ = checked(shields, BLOCKS, signed["am2"], capsys=capsys)
    assert status == 0
    assert lines == ["pass: am2: Metal5 plane on vss covers the MIM; Metal3 plane on vss covers the Metal2 of hold; "
                     "Metal4 plane on vss covers the Metal2 of hold"]


@pytest.mark.parametrize("metal", ["Metal3", "Metal4"])
def test_slot_in_a_shield_uncovers_hold(signed, tmp_path, capsys, metal):
    # 0.6 um of the 0.21 um wide track; the shield right of the slot loses its tie to vss, and the
    # other shield still covers the track
    slotted = erase(signed["am2"], tmp_path / "am2.gds", [metal], db.DBox(5.5, -10.0, 6.1, 20.0))
    status, lines, _ = checked(shields, BLOCKS, slotted, capsys=capsys)
    assert status == 1
    assert lines == [
        f"fail: am2: {metal} plane on vss is not on vss: its {metal} under the Metal2 of hold carries no label",
        f"fail: am2: {metal} plane on vss does not cover the Metal2 of hold: 0.126 um2 of it lies outside the plane",
    ]


def test_shield_removed_fails(signed, tmp_path, capsys):
    # The bottom plate reaches vss only through the shield
    bare = erase(signed["am2"], tmp_path / "am2.gds", ["Metal4"], db.DBox(-100.0, -100.0, 100.0, 100.0))
    status, lines, _ = checked(shields, BLOCKS, bare, capsys=capsys)
    assert status == 1
    assert lines == [
        "fail: am2: Metal5 plane on vss is not on vss: its Metal5 under the MIM carries no label",
        "fail: am2: Metal4 plane on vss is absent: no Metal4 lies under the Metal2 of hold",
    ]


def test_shielded_net_without_label_fails(signed, tmp_path, capsys):
    table = edited(tmp_path, BLOCKS, "am2", 'of = "hold"', 'of = "nolabel"')
    status, lines, _ = checked(shields, table, signed["am2"], capsys=capsys)
    assert status == 1
    assert lines == ["fail: am2: Metal3 plane on vss: no net is labelled nolabel",
                     "fail: am2: Metal4 plane on vss: no net is labelled nolabel"]


# BROKEN INPUTS
@pytest.mark.parametrize("check", [shields, centroid])
def test_missing_gds_fails(signed, tmp_path, capsys, check):
    missing = tmp_path / "ring_pair.gds"
    status, lines, error = checked(check, PRIMS, signed["pair_abba"], missing, capsys=capsys)
    assert status == 1
    assert lines[0].startswith("pass: pair_abba: ")
    assert error == f"error: {missing}: no such GDS file\n"


@pytest.mark.parametrize("check", [shields, centroid])
@pytest.mark.parametrize("kind", ["garbled", "truncated", "two tops"])
def test_broken_gds_fails(signed, tmp_path, capsys, check, kind):
    path = tmp_path / "broken.gds"
    if kind == "garbled":
        path = CASES / "garbled.gds"
    elif kind == "truncated":
        path.write_bytes(signed["pair_abba"].read_bytes()[:600])
    else:
        layout = db.Layout()
        for name in ("pair_abba", "ring_pair"):
            layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
        layout.write(str(path))
    status, lines, error = checked(check, PRIMS, path, capsys=capsys)
    assert status == 1
    assert lines == []
    assert error.startswith(f"error: {path}: ")


@pytest.mark.parametrize("check", [shields, centroid])
@pytest.mark.parametrize("name", [
    "garbled", "empty", "no_matched", "stranger", "ring_kind", "ring_net", "plane_layer",
    "matched_numbers", "rings_text", "entry_text", "plane_of_number", "plane_of_empty", "plane_of_under",
    "missing",
])
def test_broken_table_fails(signed, capsys, check, name):
    table = CASES / f"{name}.toml"
    status, lines, error = checked(check, table, signed["pair_abba"], capsys=capsys)
    assert status == 1
    assert lines == []
    assert error.startswith(f"error: {table}: ")


def test_table_reader_keeps_entries():
    table = read_table(PRIMS)
    assert set(table) == {"pair_abba", "mirror_112", "caparray_4", "ring_pair"}
    assert table["caparray_4"].planes[0].under == "MIM"
    with pytest.raises(CheckError, match="no matched"):
        read_table(CASES / "no_matched.toml")


def test_table_reader_keeps_the_shielded_net():
    planes = read_table(BLOCKS)["am2"].planes
    assert [(plane.layer, plane.under, plane.of) for plane in planes] == [
        ("Metal5", "MIM", ""), ("Metal3", "Metal2", "hold"), ("Metal4", "Metal2", "hold")]


@pytest.mark.parametrize("name, message", [
    ("plane_of_number", "planes[0] of is not a name"),
    ("plane_of_empty", "planes[0] of is not a name"),
    ("plane_of_under", "under 'MIM' must be a metal when the plane covers the net hold"),
])
def test_shielded_net_in_the_table(name, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        read_table(CASES / f"{name}.toml")


# COMMAND LINE
@pytest.mark.parametrize("module", ["shields", "centroid"])
def test_module_runs_from_the_command_line(signed, tmp_path, module):
    done = subprocess.run([sys.executable, "-m", f"jamloom.checks.{module}", "--table", str(PRIMS),
                           str(signed["pair_abba"]), str(tmp_path / "missing.gds")],
                          capture_output=True, text=True, env=environment(), cwd=tmp_path, timeout=300)
    assert done.returncode == 1
    assert done.stdout.startswith("pass: pair_abba: ")
    assert "missing.gds: no such GDS file" in done.stderr
