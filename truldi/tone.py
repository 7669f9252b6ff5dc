"""Gain of the whole filter for a tone, from the samples of a tone run (benches/filter_tone.sp).

    python3 -m truldi.tone [FILE] --fclk HZ [--ftone HZ] [--clocks N] [--last M]

The tone defaults to $SIGNOFF_FTONE, which signoff sets from the bench's ftone parameter.

The input at the pin and the output are sampled just before each fall of p1, as truldi.fit samples
them. A sine at the tone's frequency and a constant, y[n] = A cos(w n) + B sin(w n) + C with
w = 2 pi ftone / fclk, is fitted in least squares to the last M samples (default 250) of each, so
the amplitude is sqrt(A^2 + B^2) whether or not the record holds whole periods. Printed:
tone_gain_db = 20 log10 of the output's amplitude over the input's, tone_phase_deg (output less
input, in (-180, 180]) and tone_residual_pct (rms of the output's fit error over its amplitude).
A missing or garbled file, a run not of the bench's length, a tone at or above half the clock, or
a residual over 1% prints no figure and exits 1.
"""
from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from truldi.fit import FitError, read_samples, sample_at

CLOCKS = 700
LAST = 250
MAX_RESIDUAL_PCT = 1.0


def sine_fit(x: np.ndarray, w: float):
    """(amplitude, phase in rad, residual rms) of x[n] ~ amp cos(w n + phase) + C."""
    n = np.arange(x.size)
    m = np.column_stack([np.cos(w * n), np.sin(w * n), np.ones(x.size)])
    coef = np.linalg.lstsq(m, x, rcond=None)[0]
    a, b = coef[0], coef[1]
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(np.sqrt(np.mean((x - m @ coef) ** 2)))


def tone_gain(vin: np.ndarray, vout: np.ndarray, fclk: float, ftone: float, last: int = LAST) -> dict:
    if not 0 < ftone < fclk / 2:
        raise FitError(f"tone {ftone:g} Hz is not between 0 and half the clock")
    if vin.size < last or vout.size < last:
        raise FitError(f"{min(vin.size, vout.size)} samples, fewer than the {last} fitted")
    w = 2 * np.pi * ftone / fclk
    ain, pin, _ = sine_fit(vin[-last:], w)
    aout, pout, rout = sine_fit(vout[-last:], w)
    if not ain > 0 or not aout > 0:
        raise FitError("no tone at the input or the output")
    phase = (np.degrees(pout - pin) + 180.0) % 360.0 - 180.0
    return {"tone_gain_db": 20 * np.log10(aout / ain), "tone_phase_deg": float(phase if phase != -180 else 180),
            "tone_residual_pct": 100 * rout / aout}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.tone", description=__doc__.split("\n")[0])
    p.add_argument("file", nargs="?")
    p.add_argument("--fclk", type=float, required=True)
    p.add_argument("--ftone", type=float, default=None,
                   help="the tone, Hz (default: $SIGNOFF_FTONE, the bench's ftone parameter)")
    p.add_argument("--clocks", type=int, default=CLOCKS)
    p.add_argument("--last", type=int, default=LAST)
    args = p.parse_args(argv)
    try:
        path = args.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise FitError("no FILE given and SIGNOFF_DIR is not set")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "samples.txt")
        ftone = args.ftone
        if ftone is None:
            try:
                ftone = float(os.environ["SIGNOFF_FTONE"])
            except (KeyError, ValueError) as exc:
                raise FitError(f"no --ftone and no numeric SIGNOFF_FTONE ({exc})") from exc
        d = read_samples(path)
        d.pop("vins", None)
        _, u, y = sample_at(d, args.fclk, "p1", "p1", args.clocks)
        res = tone_gain(u, y, args.fclk, ftone, args.last)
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
