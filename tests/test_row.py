import klayout.db as db
import pytest

from jamloom import kit
from jamloom.layout.draw import Canvas
from jamloom.prims import row


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("channel"))


def region(canvas, name):
    return db.Region(canvas.cell.shapes(canvas.layer(name))).merged()


def boxes(canvas, name):
    return sorted(shape.dbbox() for shape in canvas.cell.shapes(canvas.layer(name)).each())


# PACKING
# Two spans share a row only when more than the gap lies between them.
@pytest.mark.parametrize("first, second, rows", [
    ((0.0, 3.0), (3.6, 4.0), 2),
    ((0.0, 3.0), (3.61, 4.0), 1),
    ((0.0, 0.4), (1.0, 4.0), 2),
    ((0.0, 0.4), (1.01, 4.0), 1),
])
def test_pack_at_the_gap(first, second, rows):
    assert row.pack({"a": first, "b": second}) == ({"a": 0, "b": rows - 1}, rows)
    assert row.pack({"b": second, "a": first}) == ({"a": 0, "b": rows - 1}, rows)


def test_pack_fills_the_first_free_row():
    spans = {"a": (0.0, 1.0), "b": (0.5, 2.0), "c": (1.7, 3.0)}
    assert row.pack(spans) == ({"a": 0, "b": 1, "c": 0}, 2)


def test_spans_widen_to_the_least():
    terminals = [("a", 0.2, 0.0), ("b", 4.0, 0.0), ("a", 0.6, 0.0), ("b", 1.0, 0.0), ("c", 2.0, 0.0)]
    spans = row.spans_of(terminals)
    assert spans["a"] == pytest.approx((-0.1, 0.9))
    assert spans["b"] == (1.0, 4.0)
    assert spans["c"] == (1.5, 2.5)


# STACKED LEVELS
def test_shared_nets_lie_between_the_groups():
    # All three would pack onto one row; the groups keep them on three
    lower = [("a", 0.0, 0.0), ("s", 5.0, 0.0)]
    upper = [("s", 6.0, 0.0), ("b", 10.0, 0.0)]
    levels, count, spans = row.stacked_levels(lower, upper)
    assert levels == {"a": 0, "s": 1, "b": 2}
    assert count == 3
    assert spans["s"] == (5.0, 6.0)


def test_groups_pack_within_themselves():
    lower = [("a", 0.0, 0.0), ("c", 3.0, 0.0), ("s", 1.0, 0.0)]
    upper = [("s", 2.0, 0.0), ("b", 0.0, 0.0), ("d", 3.0, 0.0)]
    levels, count, _ = row.stacked_levels(lower, upper)
    assert levels == {"a": 0, "c": 0, "s": 1, "b": 2, "d": 2}
    assert count == 3


# RISER CLASH
# A lower riser rises to its own level, an upper one falls to its own.
PITCH = 0.5


@pytest.mark.parametrize("other, clash", [(1.49, True), (1.5, False), (1.51, False), (0.51, True), (0.49, False)])
def test_clash_within_the_pitch(other, clash):
    found = row.riser_clash([("a", 1.0, 0.0)], [("b", other, 0.0)], {"a": 1, "b": 0}, PITCH)
    assert found == (("a", "b") if clash else None)


def test_no_clash_with_the_levels_the_other_way():
    assert row.riser_clash([("a", 1.0, 0.0)], [("b", 1.1, 0.0)], {"a": 0, "b": 1}, PITCH) is None


def test_no_clash_within_one_net():
    assert row.riser_clash([("a", 1.0, 0.0)], [("a", 1.1, 0.0)], {"a": 1}, PITCH) is None


def test_two_shared_nets_can_clash():
    # Within the shared group the levels follow the spans, not the rows
    lower = [("s", 0.0, 0.0), ("t", 5.2, 0.0)]
    upper = [("s", 5.0, 0.0), ("t", 9.0, 0.0)]
    levels, _, _ = row.stacked_levels(lower, upper)
    assert levels == {"s": 0, "t": 1}
    assert row.riser_clash(lower, upper, levels, PITCH) == ("t", "s")


# DRAWN TRACKS
# The via pitch is 0.19 + 0.22 + 2 x 0.01 = 0.43 um.
@pytest.mark.parametrize("reverse", [False, True])
def test_close_risers_share_one_via(reverse):
    drawn = canvas()
    risers = [("a", 1.0, 0.5), ("a", 1.42, 0.5)]
    row.draw_tracks(drawn, {"a": row.Track("a", 2.0, 0.0, 3.0)}, risers[::-1] if reverse else risers)
    vias = boxes(drawn, "Via1")
    assert len(vias) == 1 and vias[0].center() == db.DPoint(1.0, 2.0)
    assert region(drawn, "Metal1").count() == 1
    assert region(drawn, "Metal2").count() == 1


def test_risers_past_the_pitch_get_a_via_each():
    drawn = canvas()
    row.draw_tracks(drawn, {"a": row.Track("a", 2.0, 0.0, 3.0)}, [("a", 1.0, 0.5), ("a", 1.44, 0.5)])
    assert [box.center().x for box in boxes(drawn, "Via1")] == pytest.approx([1.0, 1.44])
    assert region(drawn, "Metal1").count() == 2


def test_three_risers_keep_the_metal1_space():
    # 0.35 um apart; each riser joins the one before it, so one via serves all three
    drawn = canvas()
    row.draw_tracks(drawn, {"a": row.Track("a", 2.0, 0.0, 3.0)}, [("a", 1.0, 0.5), ("a", 1.35, 0.5), ("a", 1.7, 0.5)])
    space = int(round(kit.RULES["m1_space"] / 0.001))
    assert region(drawn, "Metal1").space_check(space).is_empty()
    assert len(boxes(drawn, "Via1")) == 1


def test_risers_from_above_reach_down():
    drawn = canvas()
    row.draw_tracks(drawn, {"a": row.Track("a", 2.0, 0.0, 3.0)}, [("a", 1.0, 4.0)])
    assert region(drawn, "Metal1").bbox().to_dtype(0.001).top == pytest.approx(4.1)


# VIA ARRAY
def test_via_array_at_the_kits_pitch():
    drawn = canvas()
    drawn.via_array(4, 0.0, 1.0, 3, 2)
    cuts = boxes(drawn, "Via4")
    assert len(cuts) == 6
    assert {(round(cut.width(), 4), round(cut.height(), 4)) for cut in cuts} == {(kit.RULES["via_size"],) * 2}
    pitch = kit.RULES["via_size"] + kit.RULES["via_space"]
    assert pitch == pytest.approx(0.41)
    columns = sorted({round(cut.left, 4) for cut in cuts})
    rows = sorted({round(cut.bottom, 4) for cut in cuts})
    assert [b - a for a, b in zip(columns, columns[1:])] == pytest.approx([pitch, pitch])
    assert [b - a for a, b in zip(rows, rows[1:])] == pytest.approx([pitch])
    assert (columns[0] + columns[-1]) / 2 + kit.RULES["via_size"] / 2 == pytest.approx(0.0)


@pytest.mark.parametrize("metal", ["Metal4", "Metal5"])
def test_via_array_pads_enclose_every_cut(metal):
    drawn = canvas()
    drawn.via_array(4, 0.0, 1.0, 3, 2)
    endcap = int(round(kit.RULES["via_endcap"] / 0.001))
    cuts, pad = region(drawn, "Via4"), region(drawn, metal)
    assert pad.count() == 1
    assert (cuts.sized(endcap) - pad).is_empty()
    assert pad.bbox() == cuts.bbox().enlarged(endcap, endcap)
