"""Known-answer tests of truldi.figures (the specification's figures of a z-domain H).

Exact case: an analog second-order bandpass H(s) = B s / (s^2 + B s + W0^2) taken through the
bilinear transform s = 2 fclk (1 - z^-1)/(1 + z^-1). Its maximum is 1 and its -3 dB edges are the
analog ones (W1 W2 = W0^2, W2 - W1 = B) mapped by f = (fclk/pi) atan(W / (2 fclk)); so choosing
the digital edges f1, f2 fixes H, and centre, bandwidth, gain and selectivity are known in closed
form through the same map.
"""
from __future__ import annotations

import numpy as np
import pytest
from scipy.signal import bilinear

from truldi.figures import figures, mag, passband_ripple

FCLK = 4.65e6


def warp(f):
    """Digital frequency (Hz) to the analog frequency (rad/s) of the bilinear map."""
    return 2 * FCLK * np.tan(np.pi * np.asarray(f) / FCLK)


def bilinear_bp(f1, f2):
    w1, w2 = warp(f1), warp(f2)
    bw, w0sq = w2 - w1, w1 * w2
    b, a = bilinear([bw, 0], [1, bw, w0sq], fs=FCLK)
    ha = lambda f: np.abs(bw * warp(f) / np.abs(w0sq - warp(f) ** 2 + 1j * bw * warp(f)))  # noqa: E731
    return b, a, ha


@pytest.mark.parametrize("f1,f2", [(450e3, 480e3), (459e3, 471e3), (225e3, 240e3)])
def test_bilinear_resonator_exact(f1, f2):
    b, a, ha = bilinear_bp(f1, f2)
    f = figures(b, a, FCLK)
    fc = np.sqrt(f1 * f2)
    assert f["hmax"] == pytest.approx(1.0, abs=1e-9)
    assert f["f_lo_hz"] == pytest.approx(f1, abs=1e-3)
    assert f["f_hi_hz"] == pytest.approx(f2, abs=1e-3)
    assert f["fc_hz"] == pytest.approx(fc, abs=1e-3)
    assert f["bw_hz"] == pytest.approx(f2 - f1, abs=2e-3)
    assert f["gain_db"] == pytest.approx(20 * np.log10(ha(fc)), abs=1e-9)
    f0 = FCLK / 10
    lo, hi = 20 * np.log10(ha(f0) / ha(f0 - 100e3)), 20 * np.log10(ha(f0) / ha(f0 + 100e3))
    assert f["sel_lo_db"] == pytest.approx(lo, abs=1e-9)
    assert f["sel_hi_db"] == pytest.approx(hi, abs=1e-9)
    assert f["fc_err_pct"] == pytest.approx(100 * (fc / f0 - 1), abs=1e-6)
    assert f["bw_err_pct"] == pytest.approx(100 * ((f2 - f1) / (FCLK / 155) - 1), abs=1e-5)


def test_bandwidth_factor_of_two():
    """A band twice as wide reads twice as wide (nominal 30 kHz gives bw_err_pct 0, 60 kHz +100)."""
    f0 = FCLK / 10
    half = lambda w: (-w + np.sqrt(w * w + 4 * f0 * f0)) / 2  # noqa: E731  lower edge, centre f0
    r30 = figures(*bilinear_bp(half(30e3), half(30e3) + 30e3)[:2], FCLK)
    r60 = figures(*bilinear_bp(half(60e3), half(60e3) + 60e3)[:2], FCLK)
    assert r30["bw_err_pct"] == pytest.approx(0.0, abs=1e-5)
    assert r60["bw_err_pct"] == pytest.approx(100.0, abs=1e-5)
    assert r30["fc_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_pole_pair_against_dense_grid():
    """All-pole resonator, poles r e^(+-j w0): edges against a brute-force grid of 1 Hz spacing, and
    the small-bandwidth closed form bw ~ (1 - r) fclk / pi within 1%."""
    r, w0 = 0.99, 2 * np.pi / 10
    a = np.array([1, -2 * r * np.cos(w0), r * r])
    f = figures([1.0], a, FCLK)
    grid = np.arange(300e3, 700e3, 1.0)
    h = mag(np.array([1.0]), a, grid, FCLK)
    inband = grid[h >= h.max() / np.sqrt(2)]
    assert f["f_lo_hz"] == pytest.approx(inband[0], abs=1.0)
    assert f["f_hi_hz"] == pytest.approx(inband[-1], abs=1.0)
    assert h.max() <= f["hmax"] <= h.max() * (1 + 1e-7)
    assert f["bw_hz"] == pytest.approx((1 - r) * FCLK / np.pi, rel=0.01)


def _with_zero(b, a, fz):
    """H times a pair of zeros on the unit circle at fz: deepens that side of the band."""
    z = np.array([1, -2 * np.cos(2 * np.pi * fz / FCLK), 1])
    return np.convolve(b, z), a


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_selectivity_lesser_side(side):
    """A notch at 150 kHz above (or below) the centre makes that side deeper; selectivity must be the
    other side's figure, in both orders."""
    b, a, _ = bilinear_bp(450e3, 480e3)
    f0 = FCLK / 10
    b2, a2 = _with_zero(b, a, f0 + 150e3 if side == "hi" else f0 - 150e3)
    f = figures(b2, a2, FCLK)
    lo = 20 * np.log10(mag(b2, a2, f0, FCLK) / mag(b2, a2, f0 - 100e3, FCLK))
    hi = 20 * np.log10(mag(b2, a2, f0, FCLK) / mag(b2, a2, f0 + 100e3, FCLK))
    assert abs(lo - hi) > 3
    assert f["sel_lo_db"] == pytest.approx(lo, abs=1e-9)
    assert f["sel_hi_db"] == pytest.approx(hi, abs=1e-9)
    assert f["selectivity_db"] == pytest.approx(min(lo, hi), abs=1e-12)
    assert (lo > hi) == (side == "lo")


def test_gain_at_centre_not_maximum():
    """A tilted band (a zero pair far above) gives |H(fc)| below the maximum: gain is at fc."""
    b, a, _ = bilinear_bp(450e3, 480e3)
    b2, a2 = _with_zero(b, a, 700e3)
    f = figures(b2, a2, FCLK)
    g = 20 * np.log10(mag(b2, a2, f["fc_hz"], FCLK))
    assert f["gain_db"] == pytest.approx(g, abs=1e-12)
    assert 20 * np.log10(f["hmax"]) - f["gain_db"] > 0.005


def test_no_peak():
    with pytest.raises(ValueError, match="no peak"):
        figures([0.5], [1, -0.5], FCLK)            # lowpass: maximum at 0
    with pytest.raises(ValueError, match="no peak"):
        figures([0.5], [1, 0.5], FCLK)             # highpass: maximum at fclk/2
    with pytest.raises(ValueError, match="no peak"):
        figures([1.0], [1.0], FCLK)                # flat


@pytest.mark.parametrize("side", ["below", "above"])
def test_no_edge(side):
    """A low-Q pole pair (r = 0.5 at 0.15 fclk) peaks inside but stays within 3 dB down to 0; its
    mirror (z -> -z, f -> fclk/2 - f) stays within 3 dB up to fclk/2."""
    r, w0 = 0.5, 2 * np.pi * 0.15
    a = np.array([1, -2 * r * np.cos(w0), r * r]) * (1 if side == "below" else np.array([1, -1, 1]))
    grid = np.linspace(0, FCLK / 2, 20001)
    h = mag(np.array([1.0]), a, grid, FCLK)
    k = int(np.argmax(h))
    assert 0 < k < grid.size - 1                 # the premise: a peak inside
    this, other = (h[:k], h[k:]) if side == "below" else (h[k:], h[:k])
    assert this.min() > h[k] / np.sqrt(2)        # the premise: this side never drops 3 dB
    assert other.min() < h[k] / np.sqrt(2)       # and the other side does
    with pytest.raises(ValueError, match=f"no -3 dB edge {side}"):
        figures([1.0], a, FCLK)


def test_unstable():
    r, w0 = 1.001, 2 * np.pi / 10
    with pytest.raises(ValueError, match="unstable"):
        figures([1.0], [1, -2 * r * np.cos(w0), r * r], FCLK)
    with pytest.raises(ValueError, match="unstable"):
        figures([1.0], [1, -2 * np.cos(w0), 1.0], FCLK)  # on the unit circle


# ---------------------------------------------------------------- passband ripple
def cheby_bp(ripple_db):
    from scipy.signal import cheby1
    return cheby1(2, ripple_db, [FCLK / 10 - 7.7e3, FCLK / 10 + 7.7e3], "bandpass", fs=FCLK)


BAND = np.linspace(FCLK / 10 - 150e3, FCLK / 10 + 150e3, 3001)


@pytest.mark.parametrize("ripple_db", [0.1, 0.5])
def test_ripple_of_a_chebyshev_bandpass(ripple_db):
    """scipy's equiripple bandpass: the ripple it was designed for, both peaks at 0 dB."""
    b, a = cheby_bp(ripple_db)
    r = passband_ripple(lambda f: mag(b, a, f, FCLK), FCLK, BAND)
    assert r["ripple_db"] == pytest.approx(ripple_db, abs=1e-5)
    assert r["peaks_db"] == pytest.approx([0.0, 0.0], abs=1e-6)
    assert r["peaks_hz"][0] < r["valley_hz"] < r["peaks_hz"][1]


def quartic(c_db, tilt_db, width=10e3):
    """|H| in dB = -c x^4 + 2c x^2 - c + t x with x = (f - fclk/10) / width: peaks near x = +-1 and a
    valley near 0, found exactly as the roots of the derivative."""
    def hmag(f):
        x = (np.asarray(f, dtype=float) - FCLK / 10) / width
        return 10 ** ((-c_db * (x * x - 1) ** 2 + tilt_db * x) / 20)
    level = lambda x: -c_db * (x * x - 1) ** 2 + tilt_db * x  # noqa: E731
    roots = np.sort(np.roots([-4 * c_db, 0, 4 * c_db, tilt_db]).real)
    return hmag, [level(roots[0]), level(roots[2])], level(roots[1])


@pytest.mark.parametrize("tilt_db", [0.05, -0.05])
def test_ripple_takes_the_higher_peak_on_either_side(tilt_db):
    hmag, peaks, valley = quartic(0.2, tilt_db)
    r = passband_ripple(hmag, FCLK, BAND)
    assert r["peaks_db"] == pytest.approx(peaks, abs=1e-7)
    assert r["valley_db"] == pytest.approx(valley, abs=1e-7)
    assert r["ripple_db"] == pytest.approx(max(peaks) - valley, abs=1e-7)
    assert r["ripple_db"] == pytest.approx(0.2523, abs=1e-3)


def test_ripple_needs_two_peaks():
    """A Butterworth bandpass is maximally flat: one peak, no ripple to measure."""
    from scipy.signal import butter
    b, a = butter(2, [450e3, 480e3], "bandpass", fs=FCLK)
    with pytest.raises(ValueError, match="1 peak"):
        passband_ripple(lambda f: mag(b, a, f, FCLK), FCLK, BAND)


def test_ripple_needs_a_passband():
    """A response that only falls across the band has no peak and no -3 dB edge below it."""
    with pytest.raises(ValueError):
        passband_ripple(lambda f: np.exp(-np.asarray(f, dtype=float) / 1e5), FCLK, BAND)
    with pytest.raises(ValueError):
        passband_ripple(lambda f: np.zeros(np.size(f)), FCLK, BAND)
