import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from drawing import gates
from jamloom import prims
from jamloom.prims.pair import check, centroid

ROOT = Path(__file__).resolve().parents[1]
GOOD = dict(dev="sg13_hv_nmos", w=2.0, l=0.45, nf=4, pattern="ABBA", dummies=1)


def bad_pair(tmp_path, **change):
    out = tmp_path / "pair.gds"
    with pytest.raises(prims.PrimitiveError) as caught:
        prims.pair(**(GOOD | change), out=out)
    assert not out.exists()
    return str(caught.value)


# INPUT ERRORS
def test_unknown_device(tmp_path):
    assert "nokit" in bad_pair(tmp_path, dev="nokit")


def test_length_below_kit_minimum(tmp_path):
    assert "0.45" in bad_pair(tmp_path, l=0.44)


def test_pmos_length_limit_is_the_kits_own(tmp_path):
    check("sg13_hv_pmos", 1.0, 0.40, 4, "ABBA", 1)
    assert "0.4" in bad_pair(tmp_path, dev="sg13_hv_pmos", l=0.39)


def test_width_above_kit_maximum(tmp_path):
    assert "w = 10.5" in bad_pair(tmp_path, w=10.5)


def test_pattern_with_other_letters(tmp_path):
    assert "C" in bad_pair(tmp_path, pattern="ABCA")


def test_pattern_length_against_fingers(tmp_path):
    bad_pair(tmp_path, pattern="ABBAAB", nf=4)


def test_ring_kind(tmp_path):
    with pytest.raises(prims.RingError):
        prims.guard_ring(None, "nwell")


# CENTROID
def test_balanced_patterns_pass():
    for pattern in ("ABBA", "BAAB", "ABBAABBA"):
        check("sg13_hv_nmos", 1.0, 1.0, len(pattern), pattern, 0)


@pytest.mark.parametrize("pattern", ["AABB", "BBAA", "ABAB", "BABA"])
def test_offset_centroid_refused_in_both_orders(tmp_path, pattern):
    assert "centroid" in bad_pair(tmp_path, pattern=pattern)


def test_unbalanced_on_request():
    check("sg13_hv_nmos", 1.0, 1.0, 4, "AABB", 1, unbalanced=True)
    assert centroid("AABB", "A") == 0.5 and centroid("AABB", "B") == 2.5


# DRAWING
def test_abba_pair_draws_six_gates(tmp_path):
    out = tmp_path / "pair.gds"
    script = tmp_path / "draw.py"
    script.write_text(
        f"import sys\nsys.path.insert(0, {str(ROOT)!r})\n"
        "from jamloom import prims\n"
        f"prims.pair('sg13_hv_nmos', 2.0, 0.45, 4, 'ABBA', 1, out={str(out)!r})\n")
    environment = os.environ | {"KLAYOUT_PATH": str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")}
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, env=environment, timeout=120)
    assert done.returncode == 0, done.stderr
    assert gates(out)[1] == 6
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    labels = {shape.text.string for shape in top.shapes(layout.layer(10, 25)).each() if shape.is_text()}
    assert {"da", "db", "ga", "gb", "s"} <= labels
