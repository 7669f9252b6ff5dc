"""The specification's figures of a discrete-time transfer function.

H(z) = B(z)/A(z) with b, a in powers of z^-1 (as scipy.signal), sampled at fclk.
Definitions (architecture, "Definitions"):

- passband maximum: max |H(f)| over 0 < f < fclk/2, found on a grid of n points and refined by a
  bounded local maximiser between the grid neighbours of the best point;
- -3 dB edges f_lo < f_peak < f_hi: the nearest frequencies on either side of the maximum where
  |H| = max/sqrt(2), each refined by brentq between the last grid point above and the first below;
- centre fc_hz = sqrt(f_lo * f_hi) (geometric mean); bandwidth bw_hz = f_hi - f_lo;
- gain_db = 20 log10 |H(fc_hz)|, at the centre (not at the maximum);
- selectivity: f0 = fclk/10, sel_lo_db = 20 log10(|H(f0)| / |H(f0 - offset_hz)|), sel_hi_db the same at
  f0 + offset_hz, selectivity_db = min(sel_lo_db, sel_hi_db) (the lesser side);
- fc_err_pct = 100 (fc_hz / (fclk/10) - 1); bw_err_pct = 100 (bw_hz / (fclk/155) - 1), since the
  nominal bandwidth is fclk/155 in both modes (30 kHz at 4.65 MHz, 15 kHz at 2.325 MHz).

ValueError is raised for an unstable H (a pole with |p| >= 1), for no peak inside (0, fclk/2) (the
grid maximum at 0 or fclk/2), and for no -3 dB edge on either side of the peak.

Passband ripple (passband_ripple, the project's own figure): the largest minus the smallest gain in dB
between the lowest and the highest peak inside the -3 dB band, the peaks being the local maxima of
|H|. Two neighbouring maxima with less than MIN_DIP_DB of dip between them count as one peak (the
higher), so that the rounding error on a maximally flat top reads as no ripple. For an equiripple
response this is the ripple of its ripple band, since |H| falls monotonically outside the outer peaks.
A passband with fewer than two peaks has no ripple to measure and raises ValueError.
"""
from __future__ import annotations

import numpy as np
from scipy.optimize import brentq, minimize_scalar

__all__ = ["figures", "figures_of", "mag", "passband_ripple"]

MIN_DIP_DB = 1e-3


def mag(b: np.ndarray, a: np.ndarray, f, fclk: float):
    """|H| at frequency f (Hz, scalar or array): |B(e^-jw)/A(e^-jw)| with w = 2 pi f / fclk."""
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / fclk)  # z^-1 on the unit circle
    return np.abs(np.polyval(b[::-1], zi) / np.polyval(a[::-1], zi))


def figures(b, a, fclk: float, offset_hz: float = 100e3, n: int = 1 << 17) -> dict:
    """Figures of H = B/A at clock fclk; see the module docstring for every definition.

    Returns a dict with fc_hz, bw_hz, f_lo_hz, f_hi_hz, fmax_hz, hmax, gain_db, sel_lo_db, sel_hi_db,
    selectivity_db, fc_err_pct and bw_err_pct. n is the number of grid points over (0, fclk/2); it
    must resolve the band (spacing fclk/2n well below the bandwidth).
    """
    b = np.atleast_1d(np.asarray(b, dtype=float))
    a = np.atleast_1d(np.asarray(a, dtype=float))
    if a.size == 0 or a[0] == 0 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("denominator must be finite with a[0] != 0")
    b, a = b / a[0], a / a[0]
    poles = np.roots(a) if a.size > 1 else np.array([])
    if poles.size and np.max(np.abs(poles)) >= 1.0:
        raise ValueError(f"unstable: pole of magnitude {np.max(np.abs(poles)):.6f} >= 1")
    f0 = fclk / 10.0
    if not 0 < offset_hz < f0:
        raise ValueError("offset_hz must lie in (0, fclk/10)")

    return figures_of(lambda f: mag(b, a, f, fclk), fclk, np.linspace(0.0, fclk / 2.0, n + 1), offset_hz)


def figures_of(hmag, fclk: float, grid, offset_hz: float = 100e3) -> dict:
    """The same figures for any response given as a magnitude function hmag(f) (vectorised, Hz),
    searched on `grid` (ascending; the peak must lie strictly inside it). figures() calls this with
    the whole band (0, fclk/2); the charge model of truldi.design calls it with a band around fclk/10."""
    grid = np.asarray(grid, dtype=float)
    n = grid.size - 1
    f0 = fclk / 10.0
    if not 0 < offset_hz < f0:
        raise ValueError("offset_hz must lie in (0, fclk/10)")
    h = lambda f: float(np.asarray(hmag(np.atleast_1d(f)))[0])  # noqa: E731
    hg = np.asarray(hmag(grid), dtype=float)
    k = int(np.argmax(hg))
    if k == 0 or k == n or not np.isfinite(hg[k]) or hg[k] <= 0:
        raise ValueError("no peak of |H| inside the searched band")
    r = minimize_scalar(lambda f: -h(f), bounds=(grid[k - 1], grid[k + 1]), method="bounded",
                        options={"xatol": 1e-9 * fclk})
    fmax, hmax = (r.x, -r.fun) if -r.fun >= hg[k] else (grid[k], hg[k])
    level = hmax / np.sqrt(2.0)

    below = np.nonzero(hg[:k] < level)[0]
    if below.size == 0:
        raise ValueError("no -3 dB edge below the peak")
    i = below[-1]
    f_lo = brentq(lambda f: h(f) - level, grid[i], grid[i + 1], xtol=1e-12 * fclk)
    above = np.nonzero(hg[k + 1:] < level)[0]
    if above.size == 0:
        raise ValueError("no -3 dB edge above the peak")
    j = k + 1 + above[0]
    f_hi = brentq(lambda f: h(f) - level, grid[j - 1], grid[j], xtol=1e-12 * fclk)

    fc = float(np.sqrt(f_lo * f_hi))
    bw = float(f_hi - f_lo)
    h0 = h(f0)
    sel_lo = 20 * np.log10(h0 / h(f0 - offset_hz))
    sel_hi = 20 * np.log10(h0 / h(f0 + offset_hz))
    return {
        "fc_hz": fc, "bw_hz": bw, "f_lo_hz": float(f_lo), "f_hi_hz": float(f_hi),
        "fmax_hz": float(fmax), "hmax": float(hmax),
        "gain_db": float(20 * np.log10(h(fc))),
        "sel_lo_db": float(sel_lo), "sel_hi_db": float(sel_hi),
        "selectivity_db": float(min(sel_lo, sel_hi)),
        "fc_err_pct": 100.0 * (fc / f0 - 1.0),
        "bw_err_pct": 100.0 * (bw / (fclk / 155.0) - 1.0),
    }


def passband_ripple(hmag, fclk: float, grid, n: int = 4001) -> dict:
    """Passband ripple of a magnitude function hmag(f) (see the module docstring), with the -3 dB band
    found by figures_of on `grid`. The band is sampled at n points; each peak and the lowest point
    between the outer peaks are refined by a bounded search between their grid neighbours.

    Returns ripple_db, the peaks as peaks_hz and peaks_db, and valley_hz and valley_db (20 log10 |H|)."""
    edges = figures_of(hmag, fclk, grid)
    f = np.linspace(edges["f_lo_hz"], edges["f_hi_hz"], n)
    db = 20 * np.log10(np.asarray(hmag(f), dtype=float))
    if not np.all(np.isfinite(db)):
        raise ValueError("|H| is not finite and positive across the passband")
    tops = []
    for i in np.nonzero((db[1:-1] >= db[:-2]) & (db[1:-1] > db[2:]))[0] + 1:
        if tops and min(db[tops[-1]], db[i]) - db[tops[-1]:i + 1].min() < MIN_DIP_DB:
            if db[i] > db[tops[-1]]:
                tops[-1] = i
            continue
        tops.append(int(i))
    if len(tops) < 2:
        raise ValueError(f"{len(tops)} peak(s) in the passband: no ripple to measure")

    def level(x):
        return float(20 * np.log10(np.asarray(hmag(np.atleast_1d(x)), dtype=float)[0]))

    def refine(i, sign):
        r = minimize_scalar(lambda x: -sign * level(x), bounds=(f[i - 1], f[i + 1]), method="bounded",
                            options={"xatol": 1e-9 * fclk})
        x, y = float(r.x), level(r.x)
        return (x, y) if sign * y >= sign * db[i] else (float(f[i]), float(db[i]))

    peaks = [refine(i, +1) for i in tops]
    low = tops[0] + int(np.argmin(db[tops[0]:tops[-1] + 1]))
    valley = refine(low, -1) if tops[0] < low < tops[-1] else (float(f[low]), float(db[low]))
    return {
        "ripple_db": max(p[1] for p in peaks) - valley[1],
        "peaks_hz": [p[0] for p in peaks], "peaks_db": [p[1] for p in peaks],
        "valley_hz": valley[0], "valley_db": valley[1],
    }
