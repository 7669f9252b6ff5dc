"""Gain of the whole filter for a tone, from the samples of a tone run (benches/filter_tone.sp).

    python3 -m truldi.tone [FILE] --fclk HZ [--ftone HZ] [--clocks N] [--last M]

The tone defaults to $SIGNOFF_FTONE, which signoff sets from the bench's ftone parameter
(--ftone-param names another, e.g. fripple).

The input at the pin and the output are sampled just before each fall of p1, as truldi.fit samples
them. A sine at the tone's frequency and a constant, y[n] = A cos(w n) + B sin(w n) + C with
w = 2 pi ftone / fclk, is fitted in least squares to the last M samples (default 250) of each, so
the amplitude is sqrt(A^2 + B^2) whether or not the record holds whole periods. A tone above half
the clock is fitted at the frequency onto which sampling folds it (a supply tone at fclk - fc
reaches the samples at fc). Printed:
tone_gain_db = 20 log10 of the output's amplitude over the input's, tone_phase_deg (output less
input, in (-180, 180]), tone_residual_pct (rms of the output's fit error over the input's amplitude,
since far from the centre the output is small beside the filter's own decaying start), the
peaks in_peak_mv and out_peak_mv, and with --harmonics N the output's thd_pct and thd_dbc over
harmonics 2..N, each fitted with the tone where it folds (one folding onto DC, half the clock, the
tone or another harmonic is an error).
A missing or garbled file, a run not of the bench's length, a tone at or above half the clock, or
a residual over 1% prints no figure and exits 1.
"""
from __future__ import annotations

import argparse
import math
import os
import sys

import numpy as np

from truldi.fit import FitError, read_samples, sample_at

CLOCKS = 700
LAST = 250
MAX_RESIDUAL_PCT = 1.0


def sine_fit(x: np.ndarray, ws):
    """Least-squares fit of x[n] ~ sum_i amp_i cos(w_i n + phase_i) + C for the angular frequencies
    ws (rad a sample), jointly: ([amp_i], [phase_i], rms residual)."""
    n = np.arange(x.size)
    m = np.column_stack([f(w * n) for w in ws for f in (np.cos, np.sin)] + [np.ones(x.size)])
    coef = np.linalg.lstsq(m, x, rcond=None)[0]
    a, b = coef[0:-1:2], coef[1:-1:2]
    return np.hypot(a, b), np.arctan2(-b, a), float(np.sqrt(np.mean((x - m @ coef) ** 2)))


def folded(f: float, fclk: float) -> float:
    """The frequency in [0, fclk/2] onto which sampling at fclk folds f."""
    r = math.fmod(abs(f), fclk)
    return min(r, fclk - r)


def tone_gain(vin: np.ndarray, vout: np.ndarray, fclk: float, ftone: float, last: int = LAST,
              harmonics: int = 0) -> dict:
    """Gain and phase of the tone from vin to vout; with harmonics = N >= 2 also the output's THD
    over harmonics 2..N, each at the frequency onto which it folds and fitted with the tone."""
    fa = folded(ftone, fclk)
    if not (ftone > 0 and 1e-6 * fclk < fa < fclk / 2 * (1 - 1e-6)):
        raise FitError(f"tone {ftone:g} Hz folds onto {fa:g} Hz, DC or half the clock")
    if vin.size < last or vout.size < last:
        raise FitError(f"{min(vin.size, vout.size)} samples, fewer than the {last} fitted")
    if harmonics == 1 or harmonics < 0:
        raise FitError("THD needs harmonics 2 or more")
    ws = [2 * np.pi * fa / fclk]
    for k in range(2, harmonics + 1):
        fk = folded(k * ftone, fclk)
        if fk < 1e-6 * fclk or fk > fclk / 2 * (1 - 1e-6) or min(abs(fk - 0.5 * w * fclk / np.pi)
                                                                   for w in ws) < fclk / last:
            raise FitError(f"harmonic {k} folds onto {fk:g} Hz: DC, half the clock, the tone or "
                           f"another harmonic")
        ws.append(2 * np.pi * fk / fclk)
    ain, pin, _ = sine_fit(vin[-last:], ws[:1])
    aout, pout, rout = sine_fit(vout[-last:], ws)
    if not ain[0] > 0 or not aout[0] > 0:
        raise FitError("no tone at the input or the output")
    phase = (np.degrees(pout[0] - pin[0]) + 180.0) % 360.0 - 180.0
    out = {"tone_gain_db": float(20 * np.log10(aout[0] / ain[0])),
           "tone_phase_deg": float(phase if phase != -180 else 180),
           "tone_residual_pct": 100 * rout / float(ain[0]),
           "in_peak_mv": 1e3 * float(ain[0]), "out_peak_mv": 1e3 * float(aout[0])}
    if harmonics:
        h = float(np.sqrt(np.sum(aout[1:] ** 2)))
        out["thd_pct"] = 100 * h / float(aout[0])
        out["thd_dbc"] = 20 * math.log10(max(h, 1e-30) / float(aout[0]))
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.tone", description=__doc__.split("\n")[0])
    p.add_argument("file", nargs="?")
    p.add_argument("--fclk", type=float, required=True)
    p.add_argument("--ftone", type=float, default=None,
                   help="the tone, Hz (default: the bench's parameter named by --ftone-param)")
    p.add_argument("--ftone-param", default="ftone",
                   help="the bench parameter that holds the tone, read from $SIGNOFF_<NAME> "
                        "(default ftone)")
    p.add_argument("--clocks", type=int, default=CLOCKS)
    p.add_argument("--last", type=int, default=LAST)
    p.add_argument("--harmonics", type=int, default=0,
                   help="also the output's THD over harmonics 2..N (thd_pct, thd_dbc)")
    args = p.parse_args(argv)
    try:
        path = args.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise FitError("no FILE given and SIGNOFF_DIR is not set")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "samples.txt")
        ftone = args.ftone
        if ftone is None:
            names = [f"SIGNOFF_{args.ftone_param.upper()}", f"SIGNOFF_{args.ftone_param}"]
            text = next((os.environ[n] for n in names if n in os.environ), None)
            try:
                ftone = float(text)
            except (TypeError, ValueError):
                raise FitError(f"no --ftone and no number in ${names[0]} ({text!r})") from None
        d = read_samples(path)
        d.pop("vins", None)
        _, u, y = sample_at(d, args.fclk, "p1", "p1", args.clocks)
        res = tone_gain(u, y, args.fclk, ftone, args.last, args.harmonics)
        if res["tone_residual_pct"] > MAX_RESIDUAL_PCT:
            raise FitError(f"residual {res['tone_residual_pct']:.3g}% over {MAX_RESIDUAL_PCT}%")
    except FitError as exc:
        print(f"tone error: {exc}")
        return 1
    for k, v in res.items():
        print(f"{k} = {v:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
