"""The prefilter's design values and ideal response (truldi.aaf)."""
import math

import numpy as np
import pytest

from truldi import aaf


def test_butterworth_cutoff_and_order():
    f = aaf.F_CUTOFF_FAST
    h = lambda x: aaf.response(x, r_source=0.0)            # noqa: E731
    assert 20 * np.log10(abs(h(f))) == pytest.approx(-3.0103, abs=1e-3)
    # fourth order: 24 dB an octave far above the cutoff
    slope = 20 * np.log10(abs(h(16 * f)) / abs(h(32 * f)))
    assert slope == pytest.approx(24.08, abs=0.05)
    assert abs(h(1.0)) == pytest.approx(1.0, abs=1e-9)


def test_section_q_from_capacitors():
    for k in aaf.SECTIONS:
        c1, c2 = aaf.ideal_caps(k)
        r = aaf.R_OHM
        q = math.sqrt(r * r * c1 * c2) / (c2 * 2 * r)
        assert q == pytest.approx(aaf.Q[k], rel=1e-12)
    assert aaf.Q["a"] > aaf.Q["b"]


def test_slow_mode_halves_the_cutoff():
    fast = abs(aaf.response(400e3, r_source=0.0))
    slow = abs(aaf.response(200e3, rng=1, r_source=0.0))
    assert slow == pytest.approx(fast, rel=1e-12)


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
    # R and C both high by 1.32 in product (ss_hot) and low to 0.77 (ff_cold), design review R18
    tt = 20 * np.log10(abs(aaf.response(465e3)))
    hot = 20 * np.log10(abs(aaf.response(465e3, 1.174, 1.124)))
    assert abs(hot - tt) < 0.3
    cold = lambda f: aaf.response(f, 0.877, 0.877)          # noqa: E731
    assert aaf.alias_rejection_db(cold, 4.65e6) > 43.0
