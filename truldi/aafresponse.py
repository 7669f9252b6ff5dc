"""Each prefilter section's fitted pair of poles: the post script of the aaf_response bench.

    python3 -m truldi.aafresponse [FILE] [--rng 0|1]

FILE (default $SIGNOFF_DIR/aaf_sections.txt) is written by ngspice `set wr_singlescale; set
wr_vecnames; wrdata aaf_sections.txt ha hb` after an AC run: a header `frequency ha ha hb hb` and rows
of the frequency and the real and imaginary parts of section a's response v(a)/v(in) and section b's
v(ins)/v(a). The mode is --rng, else $SIGNOFF_RNG, else 0.

Fit (`fit_section`): the magnitude in dB of gain / ((s/w0)^2 + s/(w0 Q) + 1), in least squares over
FIT_BAND (at the fast mode's scale; halved in the slow mode), from a start at the design's section.

Figures, for each section k (a, b):
- fK_khz, qK, gainK: the fitted f0 (the real one, in kHz), Q and DC gain;
- fK_err_pct = 100 (f0 (1 + rng) / truldi.aaf.F0[k] - 1), the fitted f0 against the design's;
- fitK_db: the largest misfit in the band, in dB.

No figure is printed, and the exit status is 1, for: a missing, unreadable or garbled file (header,
field count, a non-numeric or non-finite entry, frequency not increasing), a band with fewer than
MIN_POINTS points, a fit that does not converge or gives f0 or Q not positive, or a misfit over
MAX_MISFIT_DB.
"""
from __future__ import annotations

import argparse
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from truldi import aaf
from truldi.wrdata import read_table, run_mode

COLUMNS = ("frequency", "ha", "ha", "hb", "hb")
FIT_BAND = (10e3, 1.5e6)     # Hz, fast mode
MIN_POINTS = 20
MAX_MISFIT_DB = 0.2


class ResponseError(Exception):
    """The run gives no figures."""


def read_sections(path: str) -> dict:
    """Parse the wrdata file into {"f": Hz, "a": complex H, "b": complex H}."""
    d = read_table(path, COLUMNS, ResponseError)
    if np.any(np.diff(d[:, 0]) <= 0):
        raise ResponseError("frequency is not increasing")
    return {"f": d[:, 0], "a": d[:, 1] + 1j * d[:, 2], "b": d[:, 3] + 1j * d[:, 4]}


def pole_pair_db(f, f0, q, gain):
    """Magnitude in dB of gain / ((s/w0)^2 + s/(w0 q) + 1) at f (Hz)."""
    x = np.asarray(f, dtype=float) / f0
    return 20 * np.log10(gain / np.sqrt((1 - x * x) ** 2 + (x / q) ** 2))


def fit_section(f, h, start: tuple, band: tuple) -> tuple:
    """(f0, Q, gain, largest misfit in dB) of the magnitude of h over the band."""
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < MIN_POINTS:
        raise ResponseError(f"{np.count_nonzero(sel)} points in the band, fewer than {MIN_POINTS}")
    ff, mag = f[sel], np.abs(h[sel])
    if np.any(mag <= 0):
        raise ResponseError("zero response in the band")
    m = 20 * np.log10(mag)
    # logarithms of f0, Q and gain against the start: the magnitude alone cannot tell their signs
    res = least_squares(lambda p: pole_pair_db(ff, start[0] * np.exp(p[0]), start[1] * np.exp(p[1]),
                                               np.exp(p[2])) - m, [0.0, 0.0, 0.0])
    if not res.success:
        raise ResponseError(f"fit did not converge: {res.message}")
    f0, q, gain = start[0] * np.exp(res.x[0]), start[1] * np.exp(res.x[1]), float(np.exp(res.x[2]))
    if not (f0 > 0 and q > 0 and gain > 0):
        raise ResponseError(f"fit gives f0 {f0:.4g}, Q {q:.4g}, gain {gain:.4g}")
    return f0, q, gain, float(np.max(np.abs(res.fun)))


def figures(d: dict, rng: int) -> dict:
    scale = 2.0 if rng else 1.0
    band = (FIT_BAND[0] / scale, FIT_BAND[1] / scale)
    out = {}
    for k in aaf.SECTIONS:
        f0, q, gain, misfit = fit_section(d["f"], d[k], (aaf.F0[k] / scale, aaf.Q[k]), band)
        if misfit > MAX_MISFIT_DB:
            raise ResponseError(f"section {k}: misfit {misfit:.3g} dB, over {MAX_MISFIT_DB} dB")
        out[f"f{k}_khz"] = f0 / 1e3
        out[f"q{k}"] = q
        out[f"gain{k}"] = gain
        out[f"f{k}_err_pct"] = 100 * (f0 * scale / aaf.F0[k] - 1)
        out[f"fit{k}_db"] = misfit
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.aafresponse",
                                description="fitted sections of the aaf_response bench")
    p.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/aaf_sections.txt)")
    p.add_argument("--rng", type=int, choices=(0, 1), help="the mode (default $SIGNOFF_RNG, else 0)")
    a = p.parse_args(argv)
    try:
        path = a.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ResponseError("no FILE given and SIGNOFF_DIR is not set")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "aaf_sections.txt")
        rng = a.rng if a.rng is not None else run_mode(ResponseError, default=0)
        figs = figures(read_sections(path), rng)
    except ResponseError as exc:
        print(f"truldi.aafresponse: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
