"""Alias rejection, gain and supply current of the prefilter: the post script of the aaf_alias bench.

    python3 -m truldi.aafbench [DIR] [--rng 0|1]

DIR (default $SIGNOFF_DIR) holds aaf_tone0.txt .. aaf_tone4.txt, one transient a tone, written by
ngspice `set wr_singlescale; set wr_vecnames; wrdata aaf_toneI.txt vin vins vcs vp1 vp2 iaaf`: v(in)
and v(ins) less agnd, the input capacitor's voltage (bottom plate less top plate), the two phases and
the current of the prefilter's own supply. Tone 0 is at fc = fclk/10, tones 1 to 4 at fclk - fc,
fclk + fc, 2 fclk - fc and 2 fclk + fc (`tone_frequency`). The mode (rng) is --rng, else
$SIGNOFF_RNG, else the one whose clock the run's period matches; a given mode that the period does not
match fails.

Sampling. An edge is a crossing of half a phase's high level (its 99th percentile), placed by linear
interpolation. The input capacitor is sampled GUARD before each falling edge of p1, where resonator_in
takes its sample, and v(in) at the same instants. Each tone's figures come from the last FIT_CLOCKS
samples of its run, where the tone has settled: 20 for the tone at fc (two periods of fc), 10 for an
image (doc/aaf.md gives the windows' errors).

Fit (`fit_tone`): a sine at fc plus a constant, in least squares, to the samples. Every image lands on
fc once sampled, so the same fit serves every tone. The tone's own amplitude at `in` is a sine at the
tone's frequency plus a constant, fitted to v(in) over the same window at the simulator's own time
points, each weighted by the time it stands for. The gain of a tone is the ratio of the two amplitudes.

Figures:
- aaf_alias_db = 20 log10(gain of tone 0 / gain of the worst image), and aaf_alias_toneI_db for
  each image;
- aaf_gain_db = 20 log10(gain of tone 0) less truldi.aaf.GAIN_TT_DB[rng], the value of the named tt
  run, so the figure is the spread from tt; aaf_gain_fc_db is the gain itself;
- aaf_settle_pct = 100 (|A| / |A_ref| - 1) for tone 0, where A is the fitted amplitude of the
  sampled input at the end of phase 1 and A_ref that of v(ins) sampled GUARD before each falling
  edge of p2 in the same window, at the end of phase 2, when ins has had a whole phase to recover
  from the input switch's kick at the start of phase 1. It tells how far ins is from its settled
  value when phase 1 ends;
- aaf_current_ua: the mean current of the prefilter's supply over the fit window of tone 0, in uA;
- aaf_model_db: the model's alias rejection at the same corner in the same mode, from the parts that
  the deck measured after its tones (run.log's aaf_parts and aaf_follower lines, truldi.aafparts):
  model/aaf.sv through Icarus (truldi.alias.alias_gains, MODEL_RECORD clocks fitted), driven at
  `in` as the figures above are read from it (no source resistance);
- aaf_model_diff_db = aaf_model_db - aaf_alias_db, the model less the transistors.

With --no-model the two model figures are left out (signoff/aaf.toml, whose row does not read them);
the parts lines are still read and checked.

No figure is printed, and the exit status is 1, for: a missing, unreadable or garbled file (header,
field count, a non-numeric or non-finite entry, time running back), a run that does not hold the
bench's CLOCKS clocks, no clock edges, a clock period off 1/fclk or uneven edges, a tone's amplitude at
`in` under MIN_TONE_V or off tone 0's by more than TONE_TOL, a gain at fc outside 0.5 to 2, a zero
image, a phase at fc more than PHASE_TOL_DEG off the design's (a sign swapped), a supply current
that is not positive, a missing, repeated or garbled parts line in run.log (truldi.aafparts), or a
model run that fails.
"""
from __future__ import annotations

import argparse
import cmath
import math
import os
import sys

import numpy as np

from truldi import aaf, aafparts, alias, model
from truldi.wrdata import read_table, run_mode

COLUMNS = ("time", "vin", "vins", "vcs", "vp1", "vp2", "iaaf")
TONES = 5
F_CLK = {0: aaf.F_CLK_FAST, 1: aaf.F_CLK_FAST / 2}
GUARD = 0.5e-9          # s: samples are taken this long before a falling edge
CLOCKS = (45, 24, 24, 24, 24)   # the bench's run length a tone
CLOCK_SLACK = 2         # clocks of the run that may give no sample
FIT_CLOCKS = (20, 10, 10, 10, 10)   # samples fitted: two periods of fc, then one
MIN_POINTS = 50         # simulator time points in the window of the fit of v(in)
PERIOD_TOL = 2e-3       # mean clock period against 1/fclk
SPACING_TOL = 0.05      # each edge spacing against the mean period
MIN_TONE_V = 10e-3      # a tone's amplitude at `in`
TONE_TOL = 0.05         # each tone's amplitude at `in` against tone 0's
PHASE_TOL_DEG = 60.0    # the sampled input's phase at fc against the design's
MODEL_RECORD = 20       # model clocks fitted after truldi.alias.IMAGE_SETTLE: within 0.001 dB of
                        # the 40 of the aaf bench at ss_cold and ss_hot, in a fifth less time


class BenchError(Exception):
    """The run gives no figures."""


def tone_frequency(i: int, fclk: float) -> float:
    """Frequency of tone i: fc, then k fclk - fc and k fclk + fc for k = 1 and 2."""
    if not 0 <= i < TONES:
        raise BenchError(f"no tone {i}")
    if i == 0:
        return aaf.FC_RATIO * fclk
    k = (i + 1) // 2
    sign = -1 if i % 2 else 1
    return k * fclk + sign * aaf.FC_RATIO * fclk


def read_tone(path: str) -> dict:
    """Parse one wrdata file into {name: array}; BenchError on anything garbled."""
    data = read_table(path, COLUMNS, BenchError)
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time is not increasing")
    return {nm: data[:, i] for i, nm in enumerate(COLUMNS)}


def edges(t: np.ndarray, v: np.ndarray, falling: bool = True) -> np.ndarray:
    """Times where v crosses half its high level (its 99th percentile), interpolated."""
    hi = np.percentile(v, 99)
    th = hi / 2
    if not hi > 0 or np.min(v) > th:
        return np.array([])
    if falling:
        k = np.nonzero((v[:-1] >= th) & (v[1:] < th))[0]
    else:
        k = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[k] + (th - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def clock_mode(period: float, rng: int | None) -> int:
    """The mode whose clock the period matches; with rng given, that mode or BenchError."""
    for mode, fclk in F_CLK.items():
        if abs(period * fclk - 1) <= PERIOD_TOL and rng in (None, mode):
            return mode
    want = "either clock" if rng is None else f"1/fclk of mode {rng} ({1 / F_CLK[rng]:.6e} s)"
    raise BenchError(f"clock period {period:.6e} s is off {want} by over {PERIOD_TOL:.1%}")


def sample_times(t: np.ndarray, phase: np.ndarray, what: str, clocks: int) -> np.ndarray:
    """GUARD before each falling edge of a phase, after a check of the run's length and clock."""
    te = edges(t, phase)
    if te.size < 3:
        raise BenchError(f"no clock edges of {what}")
    if not clocks - CLOCK_SLACK <= te.size <= clocks + CLOCK_SLACK:
        raise BenchError(f"{te.size} edges of {what}, not the bench's {clocks} clocks")
    period = float(np.mean(np.diff(te)))
    if np.any(np.abs(np.diff(te) / period - 1) > SPACING_TOL):
        raise BenchError(f"uneven edges of {what}")
    ts = te - GUARD
    return ts[ts > t[0]]


def fit_tone(t: np.ndarray, y: np.ndarray, f: float) -> complex:
    """Phasor A of the least-squares fit y = Re(A exp(j 2 pi f t)) + c."""
    w = 2 * math.pi * f
    m = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(m, y, rcond=None)
    return complex(a, -b)


def fit_continuous(t: np.ndarray, v: np.ndarray, f: float, t0: float, t1: float) -> complex:
    """Phasor of v at frequency f over [t0, t1]: the fit of `fit_tone` on the simulator's own time
    points, each weighted by its share of the window's time (no interpolation)."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    if ts.size < MIN_POINTS:
        raise BenchError(f"{ts.size} time points in the window, fewer than {MIN_POINTS}")
    dt = np.gradient(ts)
    w = np.sqrt(dt / np.sum(dt))
    wt = 2 * math.pi * f
    m = np.column_stack([np.cos(wt * ts), np.sin(wt * ts), np.ones_like(ts)]) * w[:, None]
    (a, b, _), *_ = np.linalg.lstsq(m, vs * w, rcond=None)
    return complex(a, -b)


def analyse_tone(d: dict, i: int, rng: int | None) -> dict:
    """Figures of one tone: {rng, fclk, a_in, a_cs, a_ref, current}."""
    if not 0 <= i < TONES:
        raise BenchError(f"no tone {i}")
    t = d["time"]
    ts = sample_times(t, d["vp1"], "p1", CLOCKS[i])
    mode = clock_mode(float(np.mean(np.diff(ts))), rng)
    fclk = F_CLK[mode]
    fc = aaf.FC_RATIO * fclk
    n = FIT_CLOCKS[i]
    if ts.size < n:
        raise BenchError(f"tone {i}: {ts.size} samples, fewer than {n}")
    ts = ts[-n:]
    a_cs = fit_tone(ts, np.interp(ts, t, d["vcs"]), fc)
    a_in = fit_continuous(t, d["vin"], tone_frequency(i, fclk), ts[0], ts[-1])
    # the end of phase 2 ahead of each sample (half a clock earlier)
    t2 = sample_times(t, d["vp2"], "p2", CLOCKS[i])
    t2 = t2[(t2 > ts[0] - 1 / fclk) & (t2 < ts[-1])]
    if t2.size != n:
        raise BenchError(f"tone {i}: {t2.size} ends of phase 2 in the window of {n} samples")
    a_ref = fit_tone(t2, np.interp(t2, t, d["vins"]), fc)
    t0, t1 = ts[0], ts[-1]
    sel = (t >= t0) & (t <= t1)
    tw, iw = t[sel], d["iaaf"][sel]
    current = float(np.trapezoid(iw, tw) / (tw[-1] - tw[0])) if tw.size > 1 else float("nan")
    return {"rng": mode, "fclk": fclk, "a_in": a_in, "a_cs": a_cs, "a_ref": a_ref,
            "current": current}


def figures(tones: list[dict], gain_tt_db: dict | None = None) -> dict:
    """The bench's figures from the five analysed tones (tone 0 first)."""
    if len(tones) != TONES:
        raise BenchError(f"{len(tones)} tones, expected {TONES}")
    modes = {tn["rng"] for tn in tones}
    if len(modes) != 1:
        raise BenchError("the tones' runs are of different modes")
    mode = modes.pop()
    ref = abs(tones[0]["a_in"])
    for i, tn in enumerate(tones):
        amp = abs(tn["a_in"])
        if amp < MIN_TONE_V:
            raise BenchError(f"tone {i}: {amp:.3g} V at in, under {MIN_TONE_V} V")
        if abs(amp / ref - 1) > TONE_TOL:
            raise BenchError(f"tone {i}: {amp:.4g} V at in against {ref:.4g} V of tone 0")
    gains = [abs(tn["a_cs"]) / abs(tn["a_in"]) for tn in tones]
    if not 0.5 <= gains[0] <= 2.0:
        raise BenchError(f"gain {gains[0]:.4g} at fc, outside 0.5 to 2 (stuck or garbled input)")
    if min(gains[1:]) <= 0:
        raise BenchError("an image gives no sampled signal")
    h = tones[0]["a_cs"] / tones[0]["a_in"]
    fc = aaf.FC_RATIO * tones[0]["fclk"]
    expected = cmath.phase(complex(aaf.response(fc, rng=mode)))
    off = math.degrees(abs(cmath.phase(h / cmath.rect(1.0, expected))))
    if off > PHASE_TOL_DEG:
        raise BenchError(f"phase at fc {math.degrees(cmath.phase(h)):.1f} deg, "
                         f"{off:.1f} deg off the design's (a sign swapped?)")
    if not tones[0]["current"] > 0:
        raise BenchError(f"supply current {tones[0]['current']:.4g} A is not positive")
    table = aaf.GAIN_TT_DB if gain_tt_db is None else gain_tt_db
    gain_db = 20 * math.log10(gains[0])
    out = {f"aaf_alias_tone{i}_db": 20 * math.log10(gains[0] / gains[i]) for i in range(1, TONES)}
    out["aaf_alias_db"] = min(out.values())
    out["aaf_gain_fc_db"] = gain_db
    out["aaf_gain_db"] = gain_db - table[mode]
    out["aaf_settle_pct"] = 100 * (abs(tones[0]["a_cs"]) / abs(tones[0]["a_ref"]) - 1)
    out["aaf_current_ua"] = tones[0]["current"] * 1e6
    return out


def load_tones(folder: str, rng: int | None) -> list:
    """Read and analyse the five tone files of one run."""
    return [analyse_tone(read_tone(os.path.join(folder, f"aaf_tone{i}.txt")), i, rng)
            for i in range(TONES)]


def run(folder: str, rng: int | None) -> dict:
    """The transistors' figures of one run."""
    return figures(load_tones(folder, rng))


def read_parts(folder: str) -> dict:
    """The parts that the deck printed into its log, run.log (truldi.aafparts.parse_parts)."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise BenchError(f"no file {path}")
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            return aafparts.parse_parts(fh.read())
    except aafparts.PartsError as exc:
        raise BenchError(f"{path}: {exc}") from None


def model_figures(folder: str, parts: dict, rng: int, transistor_db: float, log=print) -> dict:
    """aaf_model_db and aaf_model_diff_db of the model at the run's parts, in the mode rng."""
    try:
        pre = aafparts.prefilter(parts, r_source=0.0)
    except aafparts.PartsError as exc:
        raise BenchError(str(exc)) from None
    fclk = F_CLK[rng]
    p = model.ideal(gain=1e9, fclk=fclk)
    p.prefilter = pre
    try:
        gains = alias.alias_gains(p, os.path.join(folder, "model"), fclk, rng, record=MODEL_RECORD)
        db = alias.rejection_db(gains, fclk)
    except (model.ModelError, alias.AliasError, OSError) as exc:
        raise BenchError(f"the model: {exc}") from None
    for line in aafparts.describe(pre):
        log(line)
    log("aaf: model at ins: " + ", ".join(f"{f / 1e3:.1f} kHz {20 * math.log10(g):.3f} dB"
                                          for f, g in gains.items()))
    return {"aaf_model_db": db, "aaf_model_diff_db": alias.model_difference_db(db, transistor_db)}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.aafbench",
                                description="figures of the aaf_alias bench")
    p.add_argument("folder", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    p.add_argument("--rng", type=int, choices=(0, 1), help="the mode (default $SIGNOFF_RNG)")
    p.add_argument("--no-model", action="store_true",
                   help="leave out the model's figures (the parts lines are still read and checked)")
    a = p.parse_args(argv)
    try:
        folder = a.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no folder given and SIGNOFF_DIR is not set")
        rng = a.rng if a.rng is not None else run_mode(BenchError)
        tones = load_tones(folder, rng)
        figs = figures(tones)
        parts = read_parts(folder)
        if not a.no_model:
            figs.update(model_figures(folder, parts, tones[0]["rng"], figs["aaf_alias_db"],
                                      log=lambda line: print(line, file=sys.stderr)))
    except BenchError as exc:
        print(f"truldi.aafbench: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
