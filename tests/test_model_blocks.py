"""Known answers of truldi.blocks: the model's block figures read from the deck's printout."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from truldi import blocks, design

CASES = Path(__file__).resolve().parent / "cases"
PRINTOUT = (CASES / "model_blocks.log").read_text()


def test_printout_known_answer():
    """Case N = 2 (k - 1) + p: C2 (k = 3) transfers in phase 1 (case 5, 70 dB) and holds in phase 2
    (case 6, 60 dB, 38 MHz); L2 (k = 4) transfers in phase 2 (case 8, 66 dB)."""
    b = blocks.parse(PRINTOUT)
    assert b.gain(3) == pytest.approx(10 ** (70 / 20))
    assert b.gain(4) == pytest.approx(10 ** (66 / 20))
    assert b.bandwidth(3, 1) == pytest.approx(7.0e7)
    assert b.bandwidth(3, 2) == pytest.approx(3.8e7)
    assert b.bandwidth(1, 1) == pytest.approx(2.0e8)
    assert b.ota_cin_ff(2) == pytest.approx(168.0)
    assert b.buffer == {"gain": 0.9973, "offset_mv": -0.03, "cin_ff": 51.2}
    assert b.unit_ff == pytest.approx(19.85)


@pytest.mark.parametrize("edit,why", [
    (("ota 4 a0_db 70 ugb_hz 5.5E+07 cin_ff 165\n", ""), "missing"),
    (("ota 4 ", "ota 3 "), "repeated"),
    (("ugb_hz 5.5E+07", "ugb_hz 5.5E+xx"), "garbled"),
    (("ugb_hz 5.5E+07", "ugb_hz 0"), "outside"),
    (("a0_db 70 ugb_hz 1.3E+08", "a0_db nan ugb_hz 1.3E+08"), "outside"),
    (("buffer gain 0.9973", "buffer gain 2.9973"), "outside"),
    (("unit_ff 19.85\n", ""), "no unit"),
    (("unit_ff 19.85\n", "unit_ff 19.85\nunit_ff 19.85\n"), "twice"),
    (("buffer gain 0.9973 offset_mv -0.03 cin_ff 51.2\n", ""), "no buffer"),
    (("No. of Data Rows : 341", "model_blocks: case 3: gain not found"), "case 3"),
])
def test_printout_that_must_fail(edit, why):
    old, new = edit
    assert old in PRINTOUT
    with pytest.raises(blocks.BlockError, match=why):
        blocks.parse(PRINTOUT.replace(old, new))


def write_curve(path, out, vd, header="out vd"):
    path.write_text(header + "\n" + "".join(f"{o:.9e} {v:.9e}\n" for o, v in zip(out, vd)))
    return path


def test_curve_known_answer(tmp_path):
    out = np.linspace(-0.8, 0.8, 161)
    c = blocks.read_curve(write_curve(tmp_path / "c.txt", out, out / 2500 + 1e-4))
    assert c.shape == (161, 2)
    assert blocks.curve_gain(c) == pytest.approx(2500, rel=1e-6)
    bent = blocks.read_curve(write_curve(tmp_path / "b.txt", out, out / 2500 + 0.02 * out ** 3))
    assert blocks.curve_gain(bent, 0.3) < 0.5 * blocks.curve_gain(bent, 0.0)


def test_curve_with_sweep_columns(tmp_path):
    """ngspice's wrdata with wr_vecnames and wr_singlescale: `v-sweep out vd`."""
    out = np.linspace(-0.5, 0.5, 21)
    path = tmp_path / "c.txt"
    path.write_text(" v-sweep out vd\n" + "".join(f"{s:.6e} {o:.9e} {o / 1000:.9e}\n"
                                                  for s, o in zip(out, out)))
    assert blocks.curve_gain(blocks.read_curve(path)) == pytest.approx(1000, rel=1e-6)


@pytest.mark.parametrize("case", ["falls", "short", "column", "text", "missing", "rows"])
def test_curve_that_must_fail(tmp_path, case):
    out = np.linspace(-0.8, 0.8, 161)
    vd = out / 2500
    path = tmp_path / "c.txt"
    if case == "falls":
        write_curve(path, out, -vd)
    elif case == "short":
        write_curve(path, out * 0.3, vd)
    elif case == "column":
        write_curve(path, out, vd, header="out vdiff")
    elif case == "text":
        write_curve(path, out, vd)
        path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    elif case == "rows":
        write_curve(path, out, vd)
        path.write_text(path.read_text() + "0.9 1.0 2.0\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_curve(path)


def test_curve_against_ac_gain():
    b = blocks.parse(PRINTOUT)
    out = np.linspace(-0.8, 0.8, 161)
    b.curve = np.column_stack([out, out / 3000])
    with pytest.raises(blocks.BlockError, match="against AC gain"):
        blocks.check_curve(b)
    flat = {n: dict(v, a0_db=20 * np.log10(3000)) for n, v in b.ota.items()}
    b.ota = flat
    blocks.check_curve(b)
    b.curve = np.column_stack([out, out / 1500])
    with pytest.raises(blocks.BlockError, match="against AC gain"):
        blocks.check_curve(b)


def test_case_loads_follow_the_design_wiring():
    """Case 6 is C2 holding with Cc on its virtual ground, the heaviest settling load, as in
    ota_loop's hb case; the wiring added on a virtual ground reaches its own cases only."""
    caps = design.Caps({k: v * design.UNIT_FF for k, v in design.UNITS.ck.items()},
                       {b: v * design.UNIT_FF for b, v in design.UNITS.branch.items()},
                       {r: v * design.UNIT_FF for r, v in design.UNITS.cc.items()})
    base = blocks.case_loads(caps, {})
    more = blocks.case_loads(caps, {3: 100.0})
    assert set(base) == set(range(1, 9))
    assert (base[6].integrator, base[6].phase) == (3, 2)
    assert max(base.values(), key=lambda ld: ld.settling_ff) is base[6]
    assert more[5].vg_ff - base[5].vg_ff == pytest.approx(100.0)
    assert more[6].vg_ff - base[6].vg_ff == pytest.approx(100.0)
    assert more[7].vg_ff == pytest.approx(base[7].vg_ff)


def test_deck_holds_every_case(tmp_path):
    caps = design.Caps({k: 1000.0 for k in (1, 2, 3, 4)},
                       {b: 100.0 for b in design.UNITS.branch}, {"in": 900.0, "out": 800.0})
    deck = blocks.write_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice",
                             blocks.case_loads(caps, {}), corner="tt").read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("* model_blocks at tt")
    assert lines[1].endswith("h.spice") and lines[2].endswith("n.spice")
    for n in range(1, 9):
        assert f"ck_{n}=" in deck and f"cvg_{n}=" in deck and f"cl_{n}=" in deck
    assert lines[-2] == f".include {blocks.BODY}"
    assert lines[-1] == ".end"


def test_deck_sets_the_range_pin_of_its_mode(tmp_path):
    caps = design.Caps({k: 1000.0 for k in (1, 2, 3, 4)},
                       {b: 100.0 for b in design.UNITS.branch}, {"in": 900.0, "out": 800.0})
    loads_ = blocks.case_loads(caps, {})
    fast = blocks.write_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", loads_)
    fast_lines = fast.read_text().splitlines()
    slow = blocks.write_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", loads_,
                             slow=True).read_text().splitlines()
    assert ".param vrange=0" in fast_lines and ".param vrange={vdd}" not in fast_lines
    assert ".param vrange={vdd}" in slow and ".param vrange=0" not in slow
    assert "Vrg rgsrc 0 {vrange}" in blocks.BODY.read_text()
