"""The prefilter's parts (truldi.aafparts): the deck's printout read, the follower's figures, the
model's prefilter built from them, and inputs that must fail."""
import math
from pathlib import Path

import pytest

from truldi import aaf, aafparts, aafwires, alias, model
from truldi.aafparts import PartsError

ROOT = Path(__file__).resolve().parents[1]
TT_FILE = ROOT / "tests" / "cases" / "aaf_parts_tt.txt"
TT = "".join(ln + "\n" for ln in TT_FILE.read_text().splitlines() if not ln.startswith("*"))


def follower(f, ft, a0, rout, cout, cin):
    """K, Z and Y of an op-amp of gain wt / s + a0 and output impedance rout + 1 / (s cout) as a
    follower, with input capacitance cin."""
    s = 2j * math.pi * f
    gain = 2 * math.pi * ft / s + a0
    zol = rout + 1 / (s * cout)
    return gain / (1 + gain), zol / (1 + gain), s * cin


def test_parse_known_answer():
    parts = aafparts.parse_parts(TT_FILE.read_text() + "ngspice done\n")
    assert parts["segment_ohm"] == {"a": 20725.9, "b": 23542.3}
    assert parts["unit_f"] == pytest.approx(19.845e-15, rel=1e-12)
    f, k, z, y = parts["follower"][1]
    assert f == 2.0925e6 and k == complex(0.977667, -0.136897) and z == complex(197.021, 481.03)
    assert y == complex(-4.5158e-08, 3.22744e-07)
    # the lines in the other mode's order read the same
    lines = TT.splitlines()
    assert aafparts.parse_parts("\n".join([lines[2], lines[0], lines[1]])) == parts


def test_follower_figures_recover_the_amplifier():
    for f, args in ((4.185e6, (27e6, 0.52, 2410.0, 86e-12, 25e-15)),
                    (2.0925e6, (14.9e6, 0.16, 3650.0, 90e-12, 24.5e-15))):
        got = aafparts.follower_figures(f, *follower(f, *args))
        ft, a0, rout, cout, cin = args
        assert got["ft"] == pytest.approx(ft, rel=1e-9)
        assert got["fz"] == pytest.approx(ft / a0, rel=1e-9)
        assert got["rout"] == pytest.approx(rout, rel=1e-9)
        assert got["cout"] == pytest.approx(cout, rel=1e-9)
        assert got["cin"] == pytest.approx(cin, rel=1e-9)
    # twice the unity-gain frequency reads twice, not the same
    a = aafparts.follower_figures(4.185e6, *follower(4.185e6, 27e6, 0.52, 2410.0, 86e-12, 25e-15))
    b = aafparts.follower_figures(4.185e6, *follower(4.185e6, 54e6, 0.52, 2410.0, 86e-12, 25e-15))
    assert b["ft"] / a["ft"] == pytest.approx(2.0, rel=1e-9)


def test_follower_figures_of_the_tt_run():
    """The tt printout: 26.97 and 14.89 MHz, zeros at 51.7 and 92.6 MHz, 2.41 and 3.65 kOhm in
    series with 86 and 90 pF, 25.1 and 24.5 fF at the input."""
    parts = aafparts.parse_parts(TT)
    fast = aafparts.follower_figures(*parts["follower"][0])
    slow = aafparts.follower_figures(*parts["follower"][1])
    assert fast["ft"] == pytest.approx(26.97e6, rel=2e-3) and slow["ft"] == pytest.approx(14.89e6, rel=2e-3)
    assert fast["fz"] == pytest.approx(51.74e6, rel=5e-3) and slow["fz"] == pytest.approx(92.6e6, rel=1e-2)
    assert fast["rout"] == pytest.approx(2410.6, rel=2e-3) and slow["rout"] == pytest.approx(3651.4, rel=2e-3)
    assert fast["cout"] == pytest.approx(86.0e-12, rel=1e-2) and slow["cout"] == pytest.approx(90.2e-12, rel=1e-2)
    assert fast["cin"] == pytest.approx(25.14e-15, rel=2e-3) and slow["cin"] == pytest.approx(24.55e-15, rel=2e-3)


@pytest.mark.parametrize("k,z,why", [
    (complex(0.9653, 0.146991), complex(148.66, 338.994), "follower's"),    # Im K's sign swapped
    (complex(0.9653, -0.146991), complex(148.66, -338.994), "follower's"),  # Im Z's sign swapped
    (complex(0.9653, -0.146991), complex(-148.66, 338.994), "follower's"),  # Re Z's
    (complex(1.0, 0.0), complex(148.66, 338.994), "exactly 1"),
    (complex(0.2, -0.1), complex(148.66, 338.994), "ft")])
def test_follower_figures_fail_on_a_swapped_sign(k, z, why):
    with pytest.raises(PartsError, match=why):
        aafparts.follower_figures(4.185e6, k, z, complex(0, 6.6e-7))


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text,why", [
    ("ngspice done\n", "0 aaf_parts lines"),
    (TT + TT.splitlines()[0] + "\n", "2 aaf_parts lines"),
    ("\n".join(TT.splitlines()[:2]), "no aaf_follower line of mode 1"),
    (TT + TT.splitlines()[1] + "\n", "two aaf_follower lines of mode 0"),
    (edit(TT, "unit_ff 19.845", "unit_ff"), "garbled"),
    (edit(TT, "segment_b_ohm 23542.3", "segment_b_ohm 2x3542.3"), "garbled"),
    (edit(TT, "segment_b_ohm", "segment_c_ohm"), "garbled"),
    (edit(TT, "z 148.66 338.994", "z 148.66"), "garbled"),
    (edit(TT, "rng 1 f_hz", "rng 2 f_hz"), "garbled"),
    (edit(TT, "k 0.9653", "k nan"), "garbled"),
    (edit(TT, "f_hz 4.185E+06", "f_hz 4.65E+05"), "not at fclk - fc"),
    (edit(TT, "unit_ff 19.845", "unit_ff 1.9845"), "unit_ff"),
    (edit(TT, "segment_a_ohm 20725.9", "segment_a_ohm 207259"), "segment_a_ohm"),
    ("aaf_parts: no operating point in mode 1\n", "no operating point")])
def test_missing_or_garbled_parts_fail(text, why):
    with pytest.raises(PartsError, match=why):
        aafparts.parse_parts(text)


WIRES = {("xa_mid", "a"): 400.0, ("xa_s1", "xa_mid"): 20.0, ("xa_mid", "xa_inp"): 15.0,
         ("xa_mid", "vss"): 10.0, ("xa_inp", "agnd"): 30.0, ("xa_inp", "xa_s2"): 25.0,
         ("xa_inp", "a"): 4.0, ("xa_s1", "a"): 450.0, ("xa_s1", "vss"): 30.0, ("xa_s2", "agnd"): 12.0,
         ("a", "vss"): 200.0, ("xb_mid", "a"): 5.0, ("xb_mid", "ins"): 180.0, ("xb_inp", "agnd"): 150.0,
         ("xb_s1", "ins"): 180.0, ("xb_s2", "vss"): 40.0, ("ins", "vss"): 190.0}


def test_wiring_known_answer():
    """Each branch on the model's element: beside C1 (with mid-s1), beside the copies, across R2;
    every other branch to agnd at each end, whichever way round the pair is written."""
    unit = 19.845e-15
    loads, wires = aafparts.wiring(WIRES, unit)
    f = 1e-15
    assert wires["a"] == pytest.approx((10 * f, 15 * f, 420 * f, 450 * f, 25 * f), rel=1e-12)
    assert loads["a"] == pytest.approx((34 * f, 209 * f, 30 * f, 12 * f), rel=1e-12)
    assert wires["b"] == pytest.approx((5 * f, 0.0, 180 * f, 180 * f, 0.0), abs=1e-20)
    assert loads["b"] == pytest.approx((150 * f, 190 * f + 61 * unit, 0.0, 40 * f), abs=1e-20)
    swapped = {(y, x): v for (x, y), v in WIRES.items()}
    assert aafparts.wiring(swapped, unit) == aafparts.wiring(WIRES, unit)


def test_wiring_needs_every_net():
    wires = {k: v for k, v in WIRES.items() if "xb_s2" not in k}
    with pytest.raises(PartsError, match="xb_s2"):
        aafparts.wiring(wires, 19.845e-15)
    with pytest.raises(PartsError, match="no wiring on xa_mid"):
        aafparts.wiring({}, 19.845e-15)


def test_prefilter_of_the_parts():
    """Four segments a resistor, the drawn units at the unit's value, the drawn wiring of
    benches/aaf_wires.inc, and on b's output the hold and the sampled capacitor."""
    parts = aafparts.parse_parts(TT)
    pre = aafparts.prefilter(parts)
    unit = 19.845e-15
    assert pre.values["a"] == pytest.approx((82903.6, 82903.6, 370 * unit, 25 * unit), rel=1e-9)
    assert pre.values["b"] == pytest.approx((94169.2, 94169.2, 141 * unit, 100 * unit), rel=1e-9)
    assert (pre.loads, pre.wires) == aafparts.wiring(aafwires.read_include(), unit)
    # the committed drawn wiring: C1's fringe beside it, the hold capacitor on b's output
    assert 200e-15 < pre.wires["a"][2] < 1e-12 and pre.loads["b"][1] > 61 * unit
    assert pre.r_source == aaf.R_SOURCE and aafparts.prefilter(parts, r_source=0.0).r_source == 0.0
    assert pre.amplifier(0)[0] == pytest.approx(26.97e6, rel=2e-3)
    assert pre.amplifier(1)[2] == pytest.approx(3651.4, rel=2e-3)
    other = aafparts.prefilter(parts, wires=WIRES)
    assert other.wires["a"][2] == pytest.approx(420e-15, rel=1e-12)


def test_model_rejection_at_the_tt_parts():
    """The model's equations at the tt parts and the drawn wiring, driven at in: 62.77 dB fast and
    61.58 dB slow (the frequency-domain form, which the model follows within 0.01 dB in
    tests/test_alias.py)."""
    pre = aafparts.prefilter(aafparts.parse_parts(TT), r_source=0.0)
    for rng, fclk, want in ((0, 4.65e6, 62.77), (1, 2.325e6, 61.58)):
        gains = {f: abs(alias.prefilter_response(f, pre, rng)) for f in alias.image_tones(fclk)}
        assert alias.rejection_db(gains, fclk) == pytest.approx(want, abs=0.01)


def test_elements_of_each_mode():
    """The slow mode takes each array with its copy and the copies' wiring, and the copy of C1's
    switch node on the middle node; the fast mode each copy with its wiring in series with its switch
    node; C2 takes the input's wiring and the amplifier's input capacitance."""
    f = 1e-15
    pre = model.Prefilter(values={"a": (1e5, 1e5, 4e-12, 1e-12), "b": (1e5, 1e5, 2e-12, 2e-12)},
                          loads={"a": (10 * f, 0.0, 0.0, 20 * f), "b": (10 * f, 1e-12, 10 * f, 30 * f)},
                          wires={"a": (0.0,) * 5, "b": (7 * f, 3 * f, 100 * f, 50 * f, 40 * f)},
                          r_source=1e3, cin_fast=25e-15, cin_slow=24e-15)
    r1, r2, c1, c2, cl, cm, cb = alias.section_elements(pre, "a", 0)
    assert (r1, r2, c1, cl, cm, cb) == (101e3, 1e5, 4e-12, 0.0, 0.0, 0.0)
    assert c2 == pytest.approx(1e-12 + 1e-12 * 20e-15 / (1e-12 + 20e-15) + 10e-15 + 25e-15, rel=1e-12)
    r1, r2, c1, c2, cl, cm, cb = alias.section_elements(pre, "b", 1)
    assert (r1, cb) == (1e5, 3 * f)
    assert c1 == pytest.approx(4e-12 + 150 * f, rel=1e-12) and cm == pytest.approx(17 * f, rel=1e-12)
    assert c2 == pytest.approx(4e-12 + 40 * f + 10 * f + 24 * f, rel=1e-12) and cl == pytest.approx(1e-12)
    _, _, c1, c2, cl, cm, cb = alias.section_elements(pre, "b", 0)
    assert c1 == pytest.approx(2e-12 + 100 * f, rel=1e-12) and cm == pytest.approx(7 * f, rel=1e-12)
    assert cl == pytest.approx(1e-12 + 2.05e-12 * 10e-15 / (2.05e-12 + 10e-15), rel=1e-12)
    assert c2 == pytest.approx(2e-12 + 2.04e-12 * 30e-15 / (2.04e-12 + 30e-15) + 10 * f + 25 * f,
                               rel=1e-12)


def test_corner_parts_fails_without_a_good_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(PartsError):
        aafparts.corner_parts(tmp_path / "run", header, netlist, "tt")
    text = aafparts.write_deck(tmp_path, header, netlist, "tt").read_text().splitlines()
    assert text[0].startswith("* aaf_parts at tt")
    assert text[1:5] == [f".include {header.resolve()}", f".include {netlist.resolve()}",
                         f".include {aafparts.CIRCUIT}", f".include {aafparts.BODY}"]


def test_first_image():
    assert aafparts.first_image(0) == pytest.approx(4.185e6)
    assert aafparts.first_image(1) == pytest.approx(2.0925e6)
