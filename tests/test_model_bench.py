"""Known answers of truldi.modelbench: the transistor deck it composes, the fit figure it reads and
the agreement figure it prints; a bench without signoff's variables fails."""
from __future__ import annotations

import subprocess
import sys

import pytest

from truldi import modelbench
from truldi.modelbench import BenchError

ROOT = modelbench.ROOT


def test_filter_deck_leaves_out_the_netlist_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt resonator_out i1 v2 agnd\n.ends\n.subckt ota a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    text = modelbench.filter_deck(tmp_path, header, netlist).read_text()
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches" / "filter_fast.sp").read_text().splitlines()[0]
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"
    assert ".subckt resonator_in" in text and ".subckt truldi" in text
    assert ".subckt resonator_out" not in text
    assert "resonator_out.sp: taken from the netlist" in text
    assert not any(ln.lower().startswith(".include") for ln in lines[3:])
    assert ".param fclk = 4.65e6" in text and "wrdata samples.txt" in text
    assert lines[-1] == ".end"


def test_filter_deck_probes_a_flat_top_by_its_flat_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt truldi in out clk range agnd vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    text = modelbench.filter_deck(tmp_path, header, netlist).read_text()
    assert "v(xdut.xrin_vgl)={vdd/2}" in text and "v(xdut.xrout_l2o)={vdd/2}" in text
    assert "v(xdut.i1)={vdd/2}" in text and "v(xdut.p1)" in text
    assert "xdut.xrin." not in text and "xdut.xrout." not in text and ".subckt truldi" not in text


def test_flat_probes_leave_other_nodes():
    lines = ["v(xdut.xrin.xb.n1) v(xdut.xrinx.a) v(xdut.p1)"]
    assert modelbench.flat_probes(lines) == ["v(xdut.xrin_xb_n1) v(xdut.xrinx.a) v(xdut.p1)"]


def test_inline_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.include nothere.inc\n.end\n")
    with pytest.raises(BenchError, match="no file"):
        modelbench.inline(deck, set())


def test_inline_fails_on_a_loop(tmp_path):
    (tmp_path / "a.inc").write_text(".include b.inc\n")
    (tmp_path / "b.inc").write_text(".include a.inc\n")
    with pytest.raises(BenchError, match="includes itself"):
        modelbench.inline(tmp_path / "a.inc", set())


FIT_PRINT = """fc_err_pct = -0.0431
bw_err_pct = -0.675
fc_hz = 464799.5
polarity = 1
"""


def test_fit_figure():
    assert modelbench.fit_figure(FIT_PRINT, "fc_hz") == 464799.5
    with pytest.raises(BenchError, match="0 values"):
        modelbench.fit_figure("fit error: no file\n", "fc_hz")
    with pytest.raises(BenchError, match="2 values"):
        modelbench.fit_figure(FIT_PRINT + "fc_hz = 465000\n", "fc_hz")
    with pytest.raises(BenchError, match="not a number"):
        modelbench.fit_figure("fc_hz = abc\n", "fc_hz")


def test_centre_difference_known_answer():
    """Model above the transistors reads positive, below negative, as a share of the
    transistors' centre."""
    assert modelbench.centre_difference_pct(466000.0, 465000.0) == pytest.approx(100 / 465)
    assert modelbench.centre_difference_pct(465000.0, 466000.0) == pytest.approx(-100 / 466)
    with pytest.raises(BenchError):
        modelbench.centre_difference_pct(465000.0, 0.0)


@pytest.mark.parametrize("bench", ["model", "agreement", "aaf", "aliasing"])
def test_bench_without_signoff_fails(bench):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)}
    p = subprocess.run([sys.executable, "-m", "truldi.modelbench", bench], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 1
    assert "SIGNOFF_DIR" in p.stdout
    assert " = " not in p.stdout


def test_unknown_bench():
    assert modelbench.main(["noise"]) == 2
