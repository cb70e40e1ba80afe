import tomllib

import pytest
from simulate import CMIM_AREA, CMIM_EDGE, ROOT

from jamloom.analysis import devices, match
from jamloom.analysis.match import MeasurementError

CASES = ROOT / "tests" / "cases" / "match"
LIMITS = {row["figure"]: row["max"]
          for row in tomllib.loads((ROOT / "signoff" / "prims.limits.toml").read_text())["spec"]}


def figures(bench, case):
    return match.measure(bench, CASES / f"{case}.txt")


def cmim(w, l):
    return CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l)


# LIMIT EDGES
@pytest.mark.parametrize("bench, figure, case, value", [
    ("pair", "mismatch_pct", "pair_over", 0.51),
    ("pair", "mismatch_pct", "pair_over_reversed", 0.51),
    ("pair", "mismatch_pct", "pair_inside", 0.49),
    ("mirror", "ratio_error_pct", "mirror_o1_over", 1.01),
    ("mirror", "ratio_error_pct", "mirror_o2_over", 1.01),
    ("mirror", "ratio_error_pct", "mirror_inside", 0.99),
    ("caparray", "ratio_error_pct", "caparray_over", 1.01),
    ("caparray", "ratio_error_pct", "caparray_over_reversed", 1.01),
    ("caparray", "ratio_error_pct", "caparray_inside", 0.99),
])
def test_limit_edge(bench, figure, case, value):
    found = figures(bench, case)[figure]
    assert found == pytest.approx(value, rel=1e-6)
    assert (found > LIMITS[f"{bench}.{figure}"]) == ("over" in case)


# WORST AND ORDER
def test_pair_mismatch_in_both_orders():
    high_a = figures("pair", "pair_over")
    high_b = figures("pair", "pair_over_reversed")
    assert high_a["ia_ua"] > high_a["ib_ua"] and high_b["ib_ua"] > high_b["ia_ua"]
    assert high_a["mismatch_pct"] == pytest.approx(high_b["mismatch_pct"], rel=1e-9)


@pytest.mark.parametrize("case, worst, other", [
    ("mirror_o1_over", "o1", 0.5),
    ("mirror_o2_over", "o2", 0.5),
])
def test_mirror_picks_the_worse_output(case, worst, other):
    found = figures("mirror", case)
    errors = {name: found[f"{name}_error_pct"] for name in ("o1", "o2")}
    assert max(errors, key=errors.get) == worst
    assert found["ratio_error_pct"] == errors[worst]
    assert min(errors.values()) == pytest.approx(other, rel=1e-6)


def test_mirror_currents_in_ua():
    found = figures("mirror", "mirror_o1_over")
    assert (found["iin_ua"], found["io1_ua"], found["io2_ua"]) == pytest.approx((10, 10.101, 20.1), rel=1e-9)


def test_caparray_halves_in_ff():
    found = figures("caparray", "caparray_over_reversed")
    assert found["ca_ff"] == pytest.approx(76.6, rel=1e-9)
    assert found["cb_ff"] == pytest.approx(76.6 / 0.9899, rel=1e-9)


# BROKEN RECORDS
@pytest.mark.parametrize("bench, case, message", [
    ("pair", "pair_no_column", "no ib column"),
    ("pair", "pair_garbled", "not a number"),
    ("pair", "pair_zero", "ib is 0 A"),
    ("pair", "pair_no_nominal", "0 rows at i-sweep"),
    ("mirror", "mirror_no_column", "no io2 column"),
    ("mirror", "mirror_garbled", "not a number"),
    ("mirror", "mirror_wrong_sign", "io2 is -2e-05 A"),
    ("caparray", "caparray_no_column", "no ia column"),
    ("caparray", "caparray_garbled", "not a number"),
    ("caparray", "caparray_wrong_sign", "ia is -4.81"),
])
def test_broken_record_fails(bench, case, message):
    with pytest.raises(MeasurementError, match=message) as error:
        figures(bench, case)
    assert f"{case}.txt" in str(error.value)


@pytest.mark.parametrize("bench", list(match.BENCHES))
def test_missing_record_fails(tmp_path, bench):
    with pytest.raises(MeasurementError, match="cannot read"):
        match.measure(bench, tmp_path / f"{bench}.txt")


# COMMAND LINE
def test_main_prints_each_figure(capsys):
    assert match.main(["mirror", str(CASES / "mirror_o2_over.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "ratio_error_pct = 1.01"
    assert "io2_ua = 19.798" in lines
    assert all(float(line.split(" = ")[1]) >= 0 for line in lines)


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "pair.txt").write_text((CASES / "pair_inside.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert match.main(["pair"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "mismatch_pct = 0.49"
    assert match.main(["caparray"]) == 1
    assert "caparray.txt" in capsys.readouterr().err


@pytest.mark.parametrize("argv, message", [
    (["pair", str(CASES / "pair_garbled.txt")], "pair_garbled.txt"),
    ([], "names the bench"),
    (["ring"], "not 'ring'"),
])
def test_main_fails(argv, message, capsys):
    assert match.main(argv) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert output.err.startswith("error: ") and message in output.err


# SECOND SIMULATION
def simulate(folder, bench, netlist):
    """The bench deck on a netlist of tests/cases/match at tt, 27 C."""
    title, body = (ROOT / "benches" / "prims" / f"{bench}.sp").read_text().split("\n", 1)
    header = [
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".temp 27",
        f".include {CASES / netlist}",
    ]
    devices.run(folder, "\n".join([title, *header, body]), f"{bench}.sp")
    return match.measure(bench, folder / match.BENCHES[bench].record)


def test_pair_with_wider_b_against_width_ratio(tmp_path):
    # Square law at equal bias, so Ib / Ia is the width ratio 1.01.
    hand = 100 * 0.01 / 1.005
    found = simulate(tmp_path, "pair", "pair_wide_b.spice")
    print(f"hand {hand:.4g} %, bench {found['mismatch_pct']:.4g} %")
    assert found["ib_ua"] > found["ia_ua"]
    assert 0.8 < found["mismatch_pct"] < 1.2


def test_mirror_with_three_o2_fingers_against_finger_count(tmp_path):
    # o2 carries 3 fingers of current against the 2 of the diode, 1.5 in place of 2.
    hand = 100 * abs(3 / 2 / 2 - 1)
    found = simulate(tmp_path, "mirror", "mirror_o2_three.spice")
    print(f"hand {hand:.4g} %, bench {found['ratio_error_pct']:.4g} %")
    assert found["o1_error_pct"] < 0.1
    assert found["ratio_error_pct"] == found["o2_error_pct"]
    assert found["ratio_error_pct"] == pytest.approx(hand, abs=0.5)


def test_caparray_half_against_cmim_constants(tmp_path):
    hand = 1e15 * 2 * cmim(5, 5)
    found = simulate(tmp_path, "caparray", "caparray_4.spice")
    print(f"hand {hand:.4g} fF, bench {found['ca_ff']:.4g} and {found['cb_ff']:.4g} fF")
    assert found["ca_ff"] == pytest.approx(hand, rel=0.03)
    assert found["cb_ff"] == pytest.approx(hand, rel=0.03)
    assert found["ratio_error_pct"] < 0.01


@pytest.mark.parametrize("netlist, large", [("caparray_one_large.spice", 1), ("caparray_both_large.spice", 2)])
def test_caparray_with_larger_units_against_cmim_constants(tmp_path, netlist, large):
    # The larger units are 5 by 5.5 um, so the edge grows by 5 % while the area grows by 10 %.
    half_a = large * cmim(5, 5.5) + (2 - large) * cmim(5, 5)
    hand = 100 * (half_a / (2 * cmim(5, 5)) - 1)
    found = simulate(tmp_path, "caparray", netlist)
    print(f"hand {hand:.4g} %, bench {found['ratio_error_pct']:.4g} %")
    assert found["ca_ff"] > found["cb_ff"]
    assert found["ratio_error_pct"] == pytest.approx(hand, rel=0.03)
