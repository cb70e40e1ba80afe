import importlib.util

import pytest

from jamloom import schematic
from jamloom.blocks import memory as am2
from simulate import ROOT

SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "benches" / "am2" / "sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

GOOD = am2.SCHEMATIC.read_text()


def changed_lines(old, new):
    old, new = old.splitlines(), new.splitlines()
    assert len(old) == len(new)
    return [(before, after) for before, after in zip(old, new) if before != after]


# VARIANT
def test_variant_changes_the_two_sizes(tmp_path):
    text = sizing.variant(GOOD, "1.5", "6.2", "4.8")
    assert changed_lines(GOOD, text) == [
        ("xstore in st hold vss sg13_hv_nmos w=0.3u l=1u ng=1",
         "xstore in st hold vss sg13_hv_nmos w=0.3u l=1.5u ng=1"),
        ("xhold hold vss cap_cmim w=5.5u l=5.5u", "xhold hold vss cap_cmim w=6.2u l=4.8u"),
    ]

    path = tmp_path / "am2.spice"
    path.write_text(text)
    circuit = schematic.read(path, "am2")
    assert circuit.device("xstore").size("l") == 1.5
    assert (circuit.device("xhold").size("w"), circuit.device("xhold").size("l")) == (6.2, 4.8)


def test_variant_of_the_drawn_sizes_is_the_schematic():
    assert sizing.variant(GOOD, "1", "5.5", "5.5") == GOOD


@pytest.mark.parametrize("line", ["xstore in st hold vss", "xhold hold vss"])
def test_variant_without_the_line_fails(line):
    text = "\n".join(row for row in GOOD.splitlines() if not row.startswith(line))
    with pytest.raises(SystemExit, match="no single xstore or xhold line"):
        sizing.variant(text, "1.5", "6.2", "4.8")


def test_variant_with_two_store_lines_fails():
    text = GOOD.replace(".ends am2", "xstore in st hold vss sg13_hv_nmos w=0.3u l=1u ng=1\n.ends am2")
    with pytest.raises(SystemExit, match="no single xstore or xhold line"):
        sizing.variant(text, "1.5", "6.2", "4.8")
