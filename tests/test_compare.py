"""The compensation comparison table: known figures in, both orders, garbled and missing logs fail."""
import pytest

from truldi import compare

LINE = ("filter_fast tt: fc_err_pct={fc}, bw_err_pct=2.3, gain_db={g}, selectivity_db=32.4, "
        "offset_mv=-2.2, fit_residual_pct=0.02, fc_hz=465100, power_mw=3.3")


def write(tmp_path, name, fc, g):
    p = tmp_path / name
    p.write_text("some preamble\n" + LINE.format(fc=fc, g=g) + "\nNot a sign-off.\n")
    return str(p)


def test_table_keeps_columns_apart(tmp_path):
    on = write(tmp_path, "on.log", 0.03, -0.05)
    off = write(tmp_path, "off.log", -0.9, -2.5)
    t = compare.table(compare.read_run(on), compare.read_run(off))
    row = [r for r in t.splitlines() if r.startswith("| gain_db")][0]
    assert row.split("|")[3].strip() == "-0.05" and row.split("|")[4].strip() == "-2.5"
    t2 = compare.table(compare.read_run(off), compare.read_run(on))
    row2 = [r for r in t2.splitlines() if r.startswith("| fc_err_pct")][0]
    assert row2.split("|")[3].strip() == "-0.9" and row2.split("|")[4].strip() == "0.03"


def test_missing_and_garbled(tmp_path, capsys):
    on = write(tmp_path, "on.log", 0.03, -0.05)
    assert compare.main([on, str(tmp_path / "nothere.log")]) == 1
    bad = tmp_path / "bad.log"
    bad.write_text("filter_fast tt: fc_err_pct=abc, bw_err_pct=2.3\n")
    assert compare.main([on, str(bad)]) == 1
    other = tmp_path / "other.log"
    other.write_text(LINE.format(fc=0.1, g=0.1).replace("filter_fast tt", "filter_fast ss_hot"))
    assert compare.main([on, str(other)]) == 1
    assert "compare error" in capsys.readouterr().out
