"""truldi.aafwires: the drawn prefilter's wiring from an extraction, its file and its check."""
import pytest

from truldi import aafwires

CASE = "tests/cases/aafwires_case.spice"


def test_known_branches():
    t = aafwires.read_extraction(CASE)
    # two elements on one pair, in either order, add up: 400 + 100 fF
    assert t[("xa_mid", "a")] == pytest.approx(500.0)
    assert t[("xa_mid", "vss")] == pytest.approx(20.0)
    # a branch to a net inside an amplifier goes to agnd at its kept end
    assert t[("a", "agnd")] == pytest.approx(12.0)
    assert t[("xa_inp", "agnd")] == pytest.approx(40.0)
    # the pair is written in NETS' order whichever way the extraction wrote it
    assert t[("xa_inp", "xa_s2")] == pytest.approx(30.0)
    assert t[("in", "vss")] == pytest.approx(2.5)
    # left out: between two inner nets, between static nets, a net to itself, other subcircuits
    assert ("vss", "vdd") not in t and ("vdd", "vss") not in t
    assert not any("xamp" in a + b for a, b in t)
    assert ("a", "a") not in t
    assert ("in", "out") not in t and ("in", "ins") not in t


def test_render_reads_back(tmp_path):
    t = aafwires.read_extraction(CASE)
    path = tmp_path / "w.inc"
    path.write_text(aafwires.render(t, CASE))
    back = aafwires.read_include(path)
    assert back.keys() == t.keys()
    for k in t:
        assert back[k] == pytest.approx(t[k], abs=0.006)


def _with(t, key, value):
    out = dict(t)
    out[key] = value
    return out


def test_differences_catch_a_factor_of_two_either_way():
    t = aafwires.read_extraction(CASE)
    double = _with(t, ("xa_mid", "a"), 1000.0)
    assert len(aafwires.differences(double, t)) == 1
    assert len(aafwires.differences(t, double)) == 1
    assert aafwires.differences(t, dict(t)) == []
    # within 5% or 5 fF: no difference
    assert aafwires.differences(_with(t, ("xa_mid", "vss"), 24.0), t) == []
    # a branch over 1 fF in one alone is a difference, under it is not
    assert len(aafwires.differences(_with(t, ("xb_mid", "vbn"), 2.0), t)) == 1
    assert aafwires.differences(_with(t, ("xb_mid", "vbn"), 0.5), t) == []


def test_committed_file_is_the_drawn_block():
    t = aafwires.read_include()
    # C1's own fringe lies beside it in both sections; the outputs carry their bottom plates' wiring
    assert t[("xa_mid", "a")] > 200.0 and t[("xb_mid", "ins")] > 100.0
    assert t[("a", "vss")] > 100.0 and t[("ins", "vss")] > 100.0


@pytest.mark.parametrize("text,why", [
    (".subckt aaf in ins range agnd vbn vdd vss\nCw0 xa_mid a 4e-13\n", "no .ends"),
    (".subckt aaf in ins range agnd vbn vdd vss\nCw0 xa_mid a four\n.ends\n", "not a capacitance"),
    (".subckt aaf in ins range agnd vbn vdd vss\nCw0 xa_mid\n.ends\n", "garbled"),
    (".subckt aaf in ins agnd\nCw0 xa_mid a 4e-13\n.ends\n", "lacks the ports"),
    (".subckt other a b\nC0 a b 1f\n.ends\n", "no subcircuit"),
    (".subckt aaf in ins range agnd vbn vdd vss\nCw0 xa_mid a 4e-13\n.ends\n", "no wiring on"),
])
def test_garbled_extraction_fails(tmp_path, text, why):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(aafwires.WireError, match=why):
        aafwires.read_extraction(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(aafwires.WireError, match="no extracted netlist"):
        aafwires.read_extraction(tmp_path / "none.spice")
    with pytest.raises(aafwires.WireError, match="no wiring file"):
        aafwires.read_include(tmp_path / "none.inc")
    bad = tmp_path / "bad.inc"
    bad.write_text("cw_a_xa_mid a xa_mid 3f\n")
    with pytest.raises(aafwires.WireError, match="in order"):
        aafwires.read_include(bad)


def test_check_exit_codes(tmp_path):
    committed = tmp_path / "w.inc"
    committed.write_text(aafwires.render(aafwires.read_extraction(CASE), CASE))
    assert aafwires.main([CASE, "--check", "--committed", str(committed)]) == 0
    t = aafwires.read_include(committed)
    t[("xa_mid", "a")] *= 2
    committed.write_text(aafwires.render(t, CASE))
    assert aafwires.main([CASE, "--check", "--committed", str(committed)]) == 1
    assert aafwires.main([str(tmp_path / "none.spice"), "--check"]) == 2
