"""The prefilter's design values and response (truldi.aaf), and the drawn netlist against them."""
import math
import os
import re

import numpy as np
import pytest

from truldi import aaf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit corner factors of one res_high_po resistor and one 3 x 3 um MIM unit (signoff sim at each corner)
RC_SS_HOT = 1.158 * 1.183
RC_FF_COLD = 0.848 * 0.837


def ideal(f, **kw):
    return aaf.response(f, r_source=0.0, values=aaf.ideal_values(), **kw)


def db(x):
    return 20 * np.log10(np.abs(x))


def test_chebyshev_ripple_and_order():
    f = np.linspace(1e3, aaf.F_EDGE_FAST, 2000)
    g = db(ideal(f))
    # unity gain at DC (even order): the ripple lies above it, and the band's edge is back at 0 dB
    assert g.max() == pytest.approx(aaf.RIPPLE_DB, abs=1e-4)
    assert g.min() == pytest.approx(0.0, abs=1e-4)
    assert db(ideal(aaf.F_EDGE_FAST)) == pytest.approx(0.0, abs=1e-6)
    # fourth order: 24 dB an octave far above the band
    slope = db(ideal(16 * aaf.F_EDGE_FAST)) - db(ideal(32 * aaf.F_EDGE_FAST))
    assert slope == pytest.approx(24.08, abs=0.05)
    assert abs(ideal(1.0)) == pytest.approx(1.0, abs=1e-9)


def test_sections_of_the_design():
    assert aaf.F0["a"] == pytest.approx(893.68e3, rel=1e-4)
    assert aaf.F0["b"] == pytest.approx(690.80e3, rel=1e-4)
    assert aaf.Q["a"] == pytest.approx(1.8222, abs=1e-4)
    assert aaf.Q["b"] == pytest.approx(0.5834, abs=1e-4)
    for k in aaf.SECTIONS:
        c1, c2 = aaf.ideal_caps(k)
        r = aaf.R_OHM
        q = math.sqrt(r * r * c1 * c2) / (c2 * 2 * r)
        assert q == pytest.approx(aaf.Q[k], rel=1e-12)
        assert 1 / (2 * math.pi * r * math.sqrt(c1 * c2)) == pytest.approx(aaf.F0[k], rel=1e-12)


def test_slow_mode_halves_the_frequencies():
    assert abs(ideal(200e3, rng=1)) == pytest.approx(abs(ideal(400e3)), rel=1e-12)
    # the realised slow mode lies within 2.5% of the fast one at its own scale
    for k in aaf.SECTIONS:
        fast, slow = aaf.REALISED[0][k], aaf.REALISED[1][k]
        assert slow[0] / fast[0] == pytest.approx(1.0, abs=0.05)
        assert abs(slow[0] / aaf.F0[k] - 1) < 0.025
        assert abs(slow[1] / aaf.Q[k] - 1) < 0.03


def test_images_and_alias_rejection():
    assert aaf.images(4.65e6) == pytest.approx([4.185e6, 5.115e6, 8.835e6, 9.765e6])
    # a response falling as 1/f: the worst image is the lowest, 4.185 MHz against 465 kHz
    assert aaf.alias_rejection_db(lambda f: 1.0 / f, 4.65e6) == pytest.approx(20 * math.log10(9), rel=1e-12)
    # a response rising at 9.765 MHz: that image is the worst, whichever comes first in the list
    bump = lambda f: 1.0 if f < 9e6 else 0.5                # noqa: E731
    assert aaf.alias_rejection_db(bump, 4.65e6) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        aaf.alias_rejection_db(lambda f: 0.0, 4.65e6)


def test_corner_spread_of_the_ideal_design():
    # RC 1.37 of nominal at ss_hot and 0.71 at ff_cold (the kit, 3 x 3 um units)
    fc = 465e3
    tt = db(ideal(fc))
    for s in np.linspace(RC_FF_COLD, RC_SS_HOT, 50):
        assert abs(db(ideal(fc, r_scale=s)) - tt) < 0.025
    cold = lambda f: ideal(f, r_scale=RC_FF_COLD)            # noqa: E731
    assert aaf.alias_rejection_db(cold, 4.65e6) == pytest.approx(45.77, abs=0.05)


def test_butterworth_at_1p9_fc_misses_the_spread():
    # the response this design replaced (module text): Q 1.3066 and 0.5412 at 1.9 fc
    w0 = 2 * math.pi * 1.9 * 465e3

    def butter(f, s):
        x = 2j * math.pi * f * s / w0
        return 1 / ((x * x + x / 1.3066 + 1) * (x * x + x / 0.5412 + 1))

    spread = db(butter(465e3, RC_SS_HOT)) - db(butter(465e3, 1.0))
    assert spread == pytest.approx(-0.28, abs=0.01)
    assert aaf.alias_rejection_db(lambda f: butter(f, RC_FF_COLD), 4.65e6) == pytest.approx(42.1, abs=0.1)


def test_realised_response_from_in():
    for rng in (0, 1):
        fc = 465e3 / (1 + rng)
        assert abs(db(aaf.response(fc, rng=rng))) < 0.1
        assert aaf.alias_rejection_db(lambda f: aaf.response(f, rng=rng), 4.65e6 / (1 + rng)) > 55
        # the corner scale moves every pole together
        assert abs(aaf.response(fc / 2, r_scale=2.0, rng=rng)) == pytest.approx(
            abs(aaf.response(fc, rng=rng)), rel=1e-12)


def test_drawn_values_follow_the_design():
    drawn = aaf.drawn_values()
    for k in aaf.SECTIONS:
        r1, r2, c1, c2 = drawn[k]
        assert r1 == r2
        # C2 is within a unit of the ideal value at R_OHM
        assert abs(aaf.DRAWN[k]["c2_units"] - aaf.ideal_caps(k)[1] / aaf.UNIT_F) < 1
        # with ideal amplifiers the drawn values sit above the design (the parasitics and the
        # amplifier take f0 down): f0 2 to 20% over, Q within 6% of the design
        f0 = 1 / (2 * math.pi * math.sqrt(r1 * r2 * c1 * c2))
        q = math.sqrt(r1 * r2 * c1 * c2) / (c2 * (r1 + r2))
        assert 1.02 < f0 / aaf.F0[k] < 1.2
        assert abs(q / aaf.Q[k] - 1) < 0.06
    assert aaf.segment_ohm(40) == pytest.approx(19364.7, rel=1e-4)
    assert aaf.segment_ohm(60) == pytest.approx(28784.3, rel=1e-4)


def _subckt(text, name):
    m = re.search(r"^\.subckt %s\b.*?^\.ends %s\b" % (name, name), text, re.S | re.M)
    assert m, f"no subckt {name} in spice/aaf.sp"
    return m.group(0)


def test_netlist_matches_the_drawn_table():
    with open(os.path.join(ROOT, "spice", "aaf.sp"), encoding="ascii") as fh:
        text = fh.read()
    for k in aaf.SECTIONS:
        body = _subckt(text, f"aaf_section_{k}")
        segs = re.findall(r"^xr([12])_(\d) (\S+) (\S+) vss sky130_fd_pr__res_high_po W=(\S+) L=(\S+) ",
                          body, re.M)
        assert len(segs) == 2 * aaf.SEGMENTS
        for _, _, _, _, w, length in segs:
            assert float(w) == 0.69
            assert float(length) == aaf.DRAWN[k]["segment_um"]
        units = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in re.finditer(
            r"^(x\w+) \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=(\d+) m=(\d+)", body, re.M)}
        for name in ("xc1", "xc1s"):
            assert units[name] == (aaf.DRAWN[k]["c1_units"],) * 2
        for name in ("xc2", "xc2s"):
            assert units[name] == (aaf.DRAWN[k]["c2_units"],) * 2
        if k == "b":
            assert units["xch"] == (aaf.HOLD_UNITS,) * 2
        else:
            assert "xch" not in units


def test_transistor_count():
    with open(os.path.join(ROOT, "spice", "aaf.sp"), encoding="ascii") as fh:
        text = fh.read()
    with open(os.path.join(ROOT, "xschem", "aaf_amp.sch"), encoding="ascii") as fh:
        amp = len(re.findall(r"^C \{sky130_fd_pr/[np]fet", fh.read(), re.M))
    bare = len(re.findall(r"^x\w+ .* sky130_fd_pr__[np]fet", text, re.M))
    tgates = len(re.findall(r"^x\w+ .* tgate$", text, re.M))
    amps = len(re.findall(r"^x\w+ .* aaf_amp$", text, re.M))
    assert (amp, bare, tgates, amps) == (7, 4, 2, 2)
    assert amps * amp + bare + 2 * tgates == 22


def test_no_wire_loads_in_the_lvs_reference():
    """The drawn prefilter's netlist is the LVS reference and carries no wire loads: the wiring is
    the extraction's (benches/aaf_wires.inc), which aaf_loop and the model take."""
    with open(os.path.join(ROOT, "spice", "aaf.sp"), encoding="ascii") as fh:
        text = fh.read()
    assert not re.findall(r"^c", text, re.M | re.I)
    assert not hasattr(aaf, "WIRE_F")


def test_parts_circuit_has_the_drawn_segments_and_unit():
    with open(os.path.join(ROOT, "benches", "aaf_parts.inc"), encoding="ascii") as fh:
        text = fh.read()
    for node, k in (("pra", "a"), ("prb", "b")):
        m = re.search(rf"^x{node} {node} 0 0 sky130_fd_pr__res_high_po W=0.69 L=([\d.]+) ", text, re.M)
        assert m and float(m.group(1)) == aaf.DRAWN[k]["segment_um"], k
    assert re.search(r"^xpcu pcu 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=1 m=1$", text, re.M)
    assert re.search(r"^xpamp pin pout pout pvbn pvdd 0 aaf_amp$", text, re.M)
