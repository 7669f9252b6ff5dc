"""Post script of the aaf_response bench (truldi.aafresponse) on synthetic responses."""
import math
import os

import numpy as np
import pytest

from truldi import aaf
from truldi import aafresponse as ar


def pair(f, f0, q, gain):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    return gain / ((s / w0) ** 2 + s / (w0 * q) + 1)


def write(path, a, b, rng=0, bump=0.0):
    f = np.logspace(3, math.log10(30e6), 400)
    ha = pair(f, *a) * (1 + bump * np.exp(-((f - 300e3 / (1 + rng)) / 30e3) ** 2))
    hb = pair(f, *b)
    cols = np.column_stack([f, ha.real, ha.imag, hb.real, hb.imag])
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" ".join(ar.COLUMNS) + "\n")
        np.savetxt(fh, cols, fmt="%.10e")


A = (870e3, 1.80, 0.9985)
B = (680e3, 0.59, 0.9990)


def test_known_answer_fast(tmp_path):
    path = os.path.join(tmp_path, "aaf_sections.txt")
    write(path, A, B)
    figs = ar.figures(ar.read_sections(path), 0)
    assert figs["fa_khz"] == pytest.approx(870.0, rel=1e-5)
    assert figs["qa"] == pytest.approx(1.80, rel=1e-5)
    assert figs["gaina"] == pytest.approx(0.9985, rel=1e-6)
    assert figs["fb_khz"] == pytest.approx(680.0, rel=1e-5)
    assert figs["qb"] == pytest.approx(0.59, rel=1e-5)
    assert figs["fa_err_pct"] == pytest.approx(100 * (870e3 / aaf.F0["a"] - 1), abs=1e-3)
    assert figs["fb_err_pct"] == pytest.approx(100 * (680e3 / aaf.F0["b"] - 1), abs=1e-3)
    assert figs["fita_db"] < 1e-4


def test_known_answer_slow_and_sections_kept_apart(tmp_path):
    # the slow mode at half the frequencies; swapping the sections swaps the figures
    path = os.path.join(tmp_path, "aaf_sections.txt")
    write(path, (B[0] / 2,) + B[1:], (A[0] / 2,) + A[1:], rng=1)
    figs = ar.figures(ar.read_sections(path), 1)
    assert figs["fa_khz"] == pytest.approx(340.0, rel=1e-5)
    assert figs["qa"] == pytest.approx(0.59, rel=1e-5)
    assert figs["qb"] == pytest.approx(1.80, rel=1e-5)
    assert figs["fa_err_pct"] == pytest.approx(100 * (680e3 / aaf.F0["a"] - 1), abs=1e-3)


def test_a_misfit_fails(tmp_path):
    path = os.path.join(tmp_path, "aaf_sections.txt")
    write(path, A, B, bump=0.1)
    with pytest.raises(ar.ResponseError, match="misfit"):
        ar.figures(ar.read_sections(path), 0)


@pytest.mark.parametrize("damage", ["missing", "header", "word", "fields", "order", "empty"])
def test_garbled_input_fails_with_no_figure(tmp_path, capsys, damage, damage_table):
    path = os.path.join(tmp_path, "aaf_sections.txt")
    write(path, A, B)
    damage_table(path, damage, 50, header="frequency hb hb ha ha")
    assert ar.main([path, "--rng", "0"]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    write(os.path.join(tmp_path, "aaf_sections.txt"), A, B)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RNG", "0.0")
    assert ar.main([]) == 0
    assert "qa = 1.8" in capsys.readouterr().out
