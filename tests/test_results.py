"""Results table: known answers from a small values.csv written here (tests/cases)."""
from pathlib import Path

import pytest

from truldi import results

CASE = Path(__file__).parent / "cases" / "values_small.csv"


def cells(text, row):
    line = [l for l in text.splitlines() if l.startswith(f"| {row} |")][0]
    return [c.strip() for c in line.strip("|").split("|")]


@pytest.fixture(scope="module")
def table():
    return results.table(results.read_values(CASE), results.limits(), "run X")


def test_worst_per_corner_and_limits(table):
    c = cells(table, "fc_fast")
    assert c[1] == "-1 to 1" and c[3:7] == ["0.1", "-0.9", "0.95", "0.2"]
    o = cells(table, "ota_stability")          # the least margin against >= 60, in both orders
    assert o[3] == "71.9" and o[6] == "70.6" and o[4] == "-"
    b = cells(table, "bias_startup")           # at = {ramp}: the worst of the two ramps
    assert b[3] == "0.02"


def test_samples_and_statistic(table):
    m = cells(table, "fc_fast_mismatch")
    assert m[7].startswith("2 samples: mean 0.2, sigma 0.141")
    assert "mean -+ 3 sigma: -8.5 to 9.6" in cells(table, "offset")[7]


def test_unmeasured_and_corner_rows(table):
    r = cells(table, "rejection")
    assert r[8] == "not measured" and r[9] == ""
    p = cells(table, "power_fast")
    assert p[3] == "3.9" and p[4:7] == ["", "", ""]


def test_source_names_what_was_simulated(table):
    assert cells(table, "fc_fast")[8] == results.FILTER
    assert cells(table, "ota_stability")[8] == "schematic"
    assert cells(table, "rejection")[8] == "not measured"


def test_source_without_the_layout_is_signoffs_label():
    text = results.table(results.read_values(CASE), results.limits(), "run X", extracted=False)
    assert cells(text, "fc_fast")[8] == "schematic"
    assert cells(text, "ota_stability")[8] == "schematic"


def test_configuration_draws_the_core(tmp_path):
    assert results.drawn()
    out = '[[cell]]\nname = "resonator_out"\nlayout = "o.gds"\nextracted = "o.spice"\n'
    (tmp_path / "c.toml").write_text(out)
    assert not results.drawn(tmp_path / "c.toml")
    (tmp_path / "c.toml").write_text(out + '[[cell]]\nname = "truldi"\nlayout = "t.gds"\n')
    assert not results.drawn(tmp_path / "c.toml")
    (tmp_path / "c.toml").write_text(out + '[[cell]]\nname = "truldi"\nlayout = "t.gds"\n'
                                     'extracted = "t.spice"\n')
    assert results.drawn(tmp_path / "c.toml")


def test_worst_picks_margin():
    lo = {"min": -1.0, "max": 1.0}
    assert results.worst(lo, [0.5, -0.9]) == -0.9
    assert results.worst(lo, [-0.9, 0.5]) == -0.9
    assert results.worst({"min": 60.0}, [88.0, 70.6]) == 70.6
    assert results.worst({"max": 8.0}, [3.0, 7.5]) == 7.5


def test_garbled_and_missing(tmp_path):
    bad = tmp_path / "v.csv"
    bad.write_text("row,where,value,unit,netlist\nfc_fast,tt,abc,%,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(bad)
    hdr = tmp_path / "h.csv"
    hdr.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError):
        results.read_values(hdr)
    assert results.main([str(tmp_path / "none.csv"), "run"]) == 1


def test_project_rows_from_the_configuration():
    rows = results.project_rows()
    names = {r["name"] for r in rows}
    assert {"aaf_alias", "aaf_gain", "aaf_stability", "aaf_current", "aaf_noise"} <= names
    locked = {r["name"] for r in results.limits()}
    assert not names & locked
    vals = {"aaf_alias": [("tt rng=0", 60.0, "dB", "x"), ("tt rng=1", 58.0, "dB", "x"),
                          ("ff_cold rng=0", 47.0, "dB", "x")]}
    text = results.table(vals, [r for r in rows if r["name"] == "aaf_alias"], "G")
    line = next(ln for ln in text.splitlines() if ln.startswith("| aaf_alias "))
    # the worst of both modes at tt, and the lone figure at ff_cold
    assert "| 58 |" in line and "| 47 |" in line and "drawn prefilter" in line
