"""Known answers of truldi.modelbench: the transistor deck it composes, the fit figure it reads and
the agreement figure it prints; a bench without signoff's variables fails."""
from __future__ import annotations

import subprocess
import sys

import pytest

from truldi import modelbench
from truldi.alias import AliasError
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


@pytest.mark.parametrize("bench", ["model", "agreement", "aaf", "aliasing", "aaf_agreement",
                                   "aaf_agreement_slow"])
def test_bench_without_signoff_fails(bench):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)}
    p = subprocess.run([sys.executable, "-m", "truldi.modelbench", bench], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 1
    assert "SIGNOFF_DIR" in p.stdout
    assert " = " not in p.stdout


def test_unknown_bench():
    assert modelbench.main(["noise"]) == 2


# ---------------------------------------------------------------- the transistor prefilter's figure
def fake_aaf(tmp_path, deck_prints="", post=None, fails=False):
    deck = tmp_path / "aaf_alias.sp"
    deck.write_text("* aaf_alias stand-in\nr1 a 0 1k\n.control\n" + deck_prints
                    + ("quit 1\n" if fails else "quit 0\n") + ".endc\n.end\n")
    config = tmp_path / "truldi.toml"
    entry = f'[[bench]]\nname = "aaf_alias"\ndeck = "{deck}"\n'
    if post:
        entry += f"post = '{post}'\n"
    config.write_text(entry)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tgate a b\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    return run, header, netlist, config


def test_transistor_alias_from_the_deck(tmp_path):
    run, header, netlist, config = fake_aaf(tmp_path, 'echo "aaf_alias_db = 44.25"\n')
    assert modelbench.transistor_alias(run, header, netlist, config=config) == 44.25
    text = (run / "aaf_alias.sp").read_text().splitlines()
    assert text[0] == "* aaf_alias stand-in"
    assert text[1:3] == [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    assert "aaf_alias_db = 44.25" in (run / "run.log").read_text()


def test_transistor_alias_from_the_post_script(tmp_path):
    # the post script reads run.log in SIGNOFF_DIR, as signoff runs it
    post = ('python3 -c "import os; t = open(os.environ[\\"SIGNOFF_DIR\\"] + \\"/run.log\\").read(); '
            'print(\\"aaf_alias_db = 41.5\\" if \\"rejections\\" in t else \\"none\\")"')
    run, header, netlist, config = fake_aaf(tmp_path, 'echo "rejections"\n', post=post)
    assert modelbench.transistor_alias(run, header, netlist, config=config) == 41.5


def test_transistor_alias_fails(tmp_path):
    run, header, netlist, config = fake_aaf(tmp_path, 'echo "aaf_alias_db = 44"\n', fails=True)
    with pytest.raises(BenchError, match="ngspice exit"):
        modelbench.transistor_alias(run, header, netlist, config=config)
    other = tmp_path / "b"
    other.mkdir()
    run, header, netlist, config = fake_aaf(other, "", post='python3 -c "print(1)"')
    with pytest.raises(AliasError, match="0 values"):
        modelbench.transistor_alias(run, header, netlist, config=config)
    with pytest.raises(BenchError, match="0 decks of a bench aaf_alias_slow"):
        modelbench.transistor_alias(run, header, netlist, name="aaf_alias_slow", config=config)
    with pytest.raises(BenchError, match="cannot read"):
        modelbench.bench_entry("aaf_alias", tmp_path / "none.toml")


def test_set_range():
    lines = ["* deck", ".param rng=0", ".param fclk={4.65e6/(1+rng)}"]
    assert modelbench.set_range(lines, 0) == lines
    assert modelbench.set_range(lines, 1) == ["* deck", ".param rng=1", lines[2]]
    for bad in (lines[:1], lines + [".PARAM rng = 0"]):
        with pytest.raises(BenchError, match="rng=0"):
            modelbench.set_range(bad, 1)


def test_transistor_alias_slow_mode_reaches_deck_and_post(tmp_path):
    post = 'python3 -c "import os; print(\\"aaf_alias_db = \\" + os.environ[\\"SIGNOFF_RNG\\"])"'
    run, header, netlist, config = fake_aaf(tmp_path, 'echo "rng $&rng"\n', post=post)
    deck = tmp_path / "aaf_alias.sp"
    deck.write_text(deck.read_text().replace("r1 a 0 1k", ".param rng=0\n.csparam rng={rng}\nr1 a 0 1k"))
    assert modelbench.transistor_alias(run, header, netlist, config=config, rng=1) == 1.0
    assert "rng 1" in (run / "run.log").read_text()
    assert modelbench.transistor_alias(run, header, netlist, config=config, rng=0) == 0.0


def test_aaf_alias_deck_not_there_yet():
    """The transistor prefilter's bench is not in signoff/truldi.toml yet: the agreement's
    transistor side fails rather than reading a figure."""
    with pytest.raises(BenchError, match="0 decks"):
        modelbench.bench_entry(modelbench.AAF_BENCH)
