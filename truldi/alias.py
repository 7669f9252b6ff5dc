"""The model's alias rejection and its aliasing sweep: tones at the pins of the ported model
(model/truldi.sv), through its prefilter (model/aaf.sv), read at the input branch's sample.

The prefilter's gain at a tone is read from ins, the prefilter's output that the input branch takes
at the end of each phase 1, by a least-squares fit of a sine at the tone's frequency over a record
after the prefilter has settled (`tone_amplitudes`). The alias rejection is the design module's
figure (truldi.aaf.alias_rejection_db) on those gains, with tones at fc and at each image
k fclk -+ fc, one run each. Since every image lands on fc, the switched-capacitor part gives them
all its gain at fc, so the figure at out is the same as at ins.

The sweep runs many tones at once. The model is linear, so each tone's gain is the one it has
alone, as long as no two tones of a run share an aliased frequency: each run covers one half-clock
zone, on the bins of a whole number of record clocks. The gain from in to out at a tone's aliased
frequency is then the prefilter's gain at ins times the switched-capacitor part's gain at the
aliased frequency, from its impulse response (truldi.model.response); without the prefilter it is
the latter alone.

The prefilter at a corner comes from its parts measured there (truldi.aafparts); its response in
the frequency domain, for the tests, is `prefilter_response`.

    python3 -m truldi.alias rejection [--r-scale X] [--c-scale Y] [--ft-fast HZ] [--ft-slow HZ]
    python3 -m truldi.alias plot RUN_FOLDER --out doc/aliasing.png [--marks CSV] [--corner tt]
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from truldi import aaf, design, model

ROOT = Path(__file__).resolve().parents[1]

IMAGE_SETTLE = 64           # clocks before the record: the slowest mode of the prefilter (ss_hot,
                            # 2.9 clocks) decays by e^-22 in them, to 1e-5 of the weakest image
IMAGE_RECORD = 40           # four periods of fc
SWEEP_SETTLE = 40
SWEEP_RECORD = 200          # clocks of a sweep run; its tones sit on bins of 1 / 200 of the clock
ZONES = 4                   # half-clock zones from DC to twice the clock



class AliasError(Exception):
    """No alias figure."""


# ---------------------------------------------------------------- reading a tone
def tone_amplitudes(samples, ratios) -> np.ndarray:
    """Amplitudes of sines at `ratios` of the sample rate in `samples`, by least squares. Ratios
    are taken modulo 1 (a tone and its aliases are one sine in the samples); two ratios that
    alias onto one frequency, or one on DC or half the rate, cannot be told apart and fail."""
    y = np.asarray(samples, dtype=float)
    r = np.atleast_1d(np.asarray(ratios, dtype=float))
    if y.ndim != 1 or y.size < 2 * r.size + 2 or not np.all(np.isfinite(y)):
        raise AliasError(f"a record of {y.size} samples for {r.size} tones")
    folded = np.abs((r + 0.5) % 1.0 - 0.5)
    if np.any(folded < 1e-6) or np.any(folded > 0.5 - 1e-6):
        raise AliasError("a tone aliases onto DC or half the clock")
    ordered = np.sort(folded)
    if np.any(np.diff(ordered) < 0.5 / y.size):
        raise AliasError("two tones alias onto one frequency")
    n = np.arange(y.size)
    columns = [f(2 * np.pi * x * n) for x in r for f in (np.cos, np.sin)]
    a = np.column_stack(columns)
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise AliasError("the tones cannot be separated in the record")
    return np.hypot(coef[0::2], coef[1::2])


def image_tones(fclk):
    """fc, then the images k fclk -+ fc (k = 1, 2) of truldi.aaf."""
    return [aaf.FC_RATIO * fclk] + aaf.images(fclk)


# ---------------------------------------------------------------- alias rejection
def alias_gains(p: model.Parameters, folder, fclk, rng, vvp=None, settle=IMAGE_SETTLE,
                record=IMAGE_RECORD, tones=None) -> dict:
    """{f: gain at ins} for a unit tone at fc and at each image (or at each of `tones`), one run
    each."""
    folder = Path(folder)
    vvp = vvp or model.compile_model(folder)
    gains = {}
    for f in tones or image_tones(fclk):
        ins, _ = model.tone_run(p, folder, [(f, 1.0)], fclk, rng, settle + record,
                                tag=f"alias_{'slow' if rng else 'fast'}_{f:.0f}", vvp=vvp)
        gains[f] = float(tone_amplitudes(ins[settle:], [f / fclk])[0])
    return gains


def rejection_db(gains: dict, fclk) -> float:
    """Gain at fc over the worst image's (truldi.aaf.alias_rejection_db) from alias_gains."""
    need = image_tones(fclk)
    missing = [f for f in need if f not in gains]
    if missing:
        raise AliasError(f"no gain at {', '.join(f'{f:.0f} Hz' for f in missing)}")
    try:
        return aaf.alias_rejection_db(lambda f: gains[f], fclk)
    except ValueError as exc:
        raise AliasError(str(exc)) from None


def alias_rejection(p: model.Parameters, folder, fclk, rng, vvp=None):
    """(rejection in dB, {f: gain}) of the model at ins."""
    gains = alias_gains(p, folder, fclk, rng, vvp)
    return rejection_db(gains, fclk), gains


# ---------------------------------------------------------------- sweep
def sweep_zones(fclk, record=SWEEP_RECORD, zones=ZONES):
    """Tone frequencies of each run: zone z holds (z record / 2 + b) fclk / record, b = 1 to
    record / 2 - 1, so that no two of a zone share an aliased frequency."""
    if record % 2 or record < 8:
        raise AliasError("the sweep's record must be an even number of clocks, at least 8")
    half = record // 2
    return [[(z * half + b) * fclk / record for b in range(1, half)] for z in range(zones)]


def aliased(f, fclk):
    """The frequency onto which sampling at fclk folds f, 0 to fclk / 2."""
    r = np.asarray(f, dtype=float) / fclk
    return np.abs((r + 0.5) % 1.0 - 0.5) * fclk


def sweep(p: model.Parameters, folder, fclk, rng, impulse, vvp=None, record=SWEEP_RECORD,
          settle=SWEEP_SETTLE):
    """Rows (f, prefilter gain at ins, |H| of the switched-capacitor part at the aliased
    frequency), f rising from fclk / record to 2 fclk. impulse: the switched-capacitor part's
    impulse response in this mode."""
    folder = Path(folder)
    vvp = vvp or model.compile_model(folder)
    rows = []
    for z, freqs in enumerate(sweep_zones(fclk, record)):
        ins, _ = model.tone_run(p, folder, [(f, 1.0) for f in freqs], fclk, rng, settle + record,
                                tag=f"sweep_{'slow' if rng else 'fast'}_{z}", vvp=vvp)
        gain = tone_amplitudes(ins[settle:], np.array(freqs) / fclk)
        sc = np.abs(model.response(impulse, aliased(freqs, fclk), fclk))
        rows += list(zip(freqs, gain, sc))
    return np.array(sorted(rows))


def write_sweep(path, rows):
    Path(path).write_text("# f_hz prefilter_gain sc_gain\n"
                          + "".join(f"{f:.3f} {g:.9e} {s:.9e}\n" for f, g, s in rows))


def read_sweep(path) -> np.ndarray:
    path = Path(path)
    if not path.is_file():
        raise AliasError(f"no sweep {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise AliasError(f"{path}: a value is not a number") from None
        if len(rows[-1]) != 3:
            raise AliasError(f"{path}: a line of {len(rows[-1])} values, not 3")
    y = np.array(rows, dtype=float).reshape(-1, 3)
    if len(y) < 10 or not np.all(np.isfinite(y)) or np.any(y[:, 1:] <= 0) \
            or np.any(np.diff(y[:, 0]) <= 0):
        raise AliasError(f"{path}: not a sweep of positive gains at rising frequencies")
    return y


# ---------------------------------------------------------------- the model's prefilter response
def series(a, b):
    """a in series with b, 0 when either is 0."""
    return a * b / (a + b) if a > 0 and b > 0 else 0.0


def section_elements(pre: model.Prefilter, section: str, rng) -> tuple:
    """(R1, R2, C1, C2, CL, Cm, Cb) of a section in the mode rng, as model/aaf.sv takes them: in the
    slow mode each array with its copy and the copies' wiring, and the copy of C1's switch node on the
    middle node; in the fast mode each copy with its wiring in series with its switch node, the copy
    of C2 beside C2 and the copy of C1 on the output; C2 with the input's wiring and the amplifier's
    input capacitance; Cm the middle node's wiring, Cb the wiring across R2."""
    r1, r2, c1, c2 = pre.values[section]
    cin, cload, cs1, cs2 = pre.loads[section]
    cmid, cbr, c1w, c1sw, c2sw = pre.wires[section]
    camp = pre.amplifier(rng)[4]
    r1 = r1 * pre.r_scale + (pre.r_source if section == aaf.SECTIONS[0] else 0.0)
    r2 = r2 * pre.r_scale
    m = pre.c_scale
    if rng:
        return (r1, r2, (2 * c1 + c1w + c1sw) * m, (2 * c2 + c2sw + cin + camp) * m, cload * m,
                (cmid + cs1) * m, cbr * m)
    return (r1, r2, (c1 + c1w) * m, (c2 + series(c2 + c2sw, cs2) + cin + camp) * m,
            (cload + series(c1 + c1sw, cs1)) * m, cmid * m, cbr * m)


def prefilter_response(f, pre: model.Prefilter, rng):
    """H(j 2 pi f) of the model's prefilter equations (model/aaf.sv), section by section: with the
    amplifier's gain A = wt / s + wt / wz and its output impedance Zo = rout + 1 / (s cout),

        (x - u) / R1 + (x - y) / R2 + s C1 (x - o) + s Cm x + s Cb (x - y) = 0
        (y - x) / R2 + s C2 y + s Cb (y - x) = 0
        Zo (s C1 (o - x) + s CL o) + o - A (y - o) = 0

    and with an ideal follower (ft = 0) the first two with o = y, which is truldi.aaf.response when
    Cm and Cb are 0."""
    s = 2j * math.pi * np.atleast_1d(np.asarray(f, dtype=float))
    ft, fz, rout, cout, _ = pre.amplifier(rng)
    h = np.ones_like(s)
    for sec in aaf.SECTIONS:
        r1, r2, c1, c2, cl, cm, cb = section_elements(pre, sec, rng)
        if ft == 0 and cm == 0 and cb == 0:
            h = h / (s * s * r1 * r2 * c1 * c2 + s * c2 * (r1 + r2) + 1)
            continue
        if ft == 0:
            m = np.zeros((s.size, 2, 2), dtype=complex)
            m[:, 0, 0] = 1 / r1 + 1 / r2 + s * (c1 + cm + cb)
            m[:, 0, 1] = -1 / r2 - s * (c1 + cb)
            m[:, 1, 0] = -1 / r2 - s * cb
            m[:, 1, 1] = 1 / r2 + s * (c2 + cb)
            rhs = np.zeros((s.size, 2), dtype=complex)
            rhs[:, 0] = 1 / r1
            h = h * np.linalg.solve(m, rhs[..., None])[:, 1, 0]
            continue
        wt = 2 * math.pi * ft
        gain = wt / s + (ft / fz if fz > 0 else 0.0)
        zo = rout + (1 / (s * cout) if cout > 0 else 0.0)
        m = np.zeros((s.size, 3, 3), dtype=complex)
        m[:, 0, 0] = 1 / r1 + 1 / r2 + s * (c1 + cm + cb)
        m[:, 0, 1] = -1 / r2 - s * cb
        m[:, 0, 2] = -s * c1
        m[:, 1, 0] = -1 / r2 - s * cb
        m[:, 1, 1] = 1 / r2 + s * (c2 + cb)
        m[:, 2, 0] = -zo * s * c1
        m[:, 2, 1] = -gain
        m[:, 2, 2] = zo * s * (c1 + cl) + 1 + gain
        rhs = np.zeros((s.size, 3), dtype=complex)
        rhs[:, 0] = 1 / r1
        h = h * np.linalg.solve(m, rhs[..., None])[:, 2, 0]
    return h if np.ndim(f) else h[0]


# ---------------------------------------------------------------- agreement
def model_difference_db(model_db, transistor_db):
    """aaf_model_diff_db: the model's alias rejection less the transistors'."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise AliasError("an alias rejection is not finite")
    return model_db - transistor_db


# ---------------------------------------------------------------- plot
MODE_OF_RNG = {"0": "fast", "1": "slow"}


def read_marks(path, fclk_of_mode, corner=None):
    """Points of the transistor filter from a CSV: either rows "mode,freq_hz,rel_db" (a tone's gain
    relative to the gain at fc), or signoff's spec/values.csv, whose rows aaf_alias (the worst
    image's rejection, where "CORNER rng=R") are marked at fclk - fc, those of `corner` alone when
    it is given."""
    path = Path(path)
    if not path.is_file():
        raise AliasError(f"no file {path}")
    with path.open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    marks = []
    if rows and {"mode", "freq_hz", "rel_db"} <= set(rows[0]):
        for r in rows:
            try:
                marks.append((r["mode"], float(r["freq_hz"]), float(r["rel_db"]), ""))
            except (TypeError, ValueError):
                raise AliasError(f"{path}: garbled row {r}") from None
    elif rows and {"row", "where", "value"} <= set(rows[0]):
        for r in rows:
            if r["row"] != "aaf_alias":
                continue
            words = (r["where"] or "").split()
            if len(words) != 2 or not words[1].startswith("rng="):
                raise AliasError(f"{path}: garbled row {r}")
            try:
                mode = MODE_OF_RNG[str(int(float(words[1][4:])))]
                value = float(r["value"])
            except (KeyError, TypeError, ValueError):
                raise AliasError(f"{path}: garbled row {r}") from None
            if corner is not None and words[0] != corner:
                continue
            fclk = fclk_of_mode[mode]
            marks.append((mode, fclk - aaf.FC_RATIO * fclk, -value, words[0]))
    else:
        raise AliasError(f"{path}: neither mode,freq_hz,rel_db nor signoff's values.csv")
    for mode, *_ in marks:
        if mode not in fclk_of_mode:
            raise AliasError(f"{path}: unknown mode {mode}")
    if not marks:
        raise AliasError(f"{path}: no point of the prefilter")
    return marks


def plot(run_folder, out, marks_csv=None, caption="", corner=None):
    """The sweep of both modes, with and without the prefilter, from RUN_FOLDER/sweep_MODE.txt
    (the `aliasing` bench), relative to the gain at fc; the transistors' points of `corner` (default:
    the run folder's name, signoff's corner folder) from marks_csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    modes = {"fast": design.F_CLK_FAST, "slow": design.F_CLK_SLOW}
    corner = corner or Path(run_folder).name
    marks = read_marks(marks_csv, modes, corner) if marks_csv else []
    fig, axes = plt.subplots(2, 1, figsize=(7.0, 6.4))
    for ax, (mode, fclk) in zip(axes, modes.items()):
        rows = read_sweep(Path(run_folder) / f"sweep_{mode}.txt")
        f, pre, sc = rows.T
        fc = aaf.FC_RATIO * fclk
        ref_with = float(np.interp(fc, f, pre * sc))
        ref_without = float(np.interp(fc, f, sc))
        ax.plot(f / 1e6, 20 * np.log10(sc / ref_without), color="0.6", lw=0.9,
                label="without prefilter")
        ax.plot(f / 1e6, 20 * np.log10(pre * sc / ref_with), color="C0", lw=1.1,
                label="with prefilter")
        for x in image_tones(fclk)[1:]:
            ax.axvline(x / 1e6, color="C3", lw=0.5, ls=":")
        for m, x, y, where in marks:
            if m == mode:
                ax.plot(x / 1e6, y, "kx", ms=6)
        ax.set_xlim(0, 2 * fclk / 1e6)
        ax.set_ylim(-120, 5)
        ax.set_ylabel("gain to out, rel. fc (dB)")
        ax.set_title(f"{mode} mode, clock {fclk / 1e6:.3f} MHz", fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("tone at in (MHz); images dotted" + ("; x: transistors" if marks else ""))
    if caption:
        fig.text(0.01, 0.005, caption, fontsize=6.5, va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------- command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m truldi.alias")
    sub = ap.add_subparsers(dest="what", required=True)
    rj = sub.add_parser("rejection", help="the model's alias rejection, ideal switched-capacitor part, "
                        "the drawn values at tt times the scales, one-pole followers")
    rj.add_argument("--r-scale", type=float, default=1.0)
    rj.add_argument("--c-scale", type=float, default=1.0)
    rj.add_argument("--ft-fast", type=float, default=0.0)
    rj.add_argument("--ft-slow", type=float, default=0.0)
    rj.add_argument("--folder", default="build/alias")
    pl = sub.add_parser("plot", help="the sweep plot from a run of the aliasing bench")
    pl.add_argument("run_folder")
    pl.add_argument("--out", required=True)
    pl.add_argument("--marks", default=None)
    pl.add_argument("--corner", default=None, help="the marks' corner (default: the run folder's name)")
    pl.add_argument("--caption", default="")
    args = ap.parse_args(argv)
    try:
        if args.what == "rejection":
            p = replace(model.ideal(gain=1e9),
                        prefilter=model.Prefilter(r_scale=args.r_scale, c_scale=args.c_scale,
                                                  ft_fast=args.ft_fast, ft_slow=args.ft_slow))
            for mode, fclk, rng in (("fast", design.F_CLK_FAST, 0), ("slow", design.F_CLK_SLOW, 1)):
                db, gains = alias_rejection(p, args.folder, fclk, rng)
                print(f"{mode}: " + ", ".join(f"{f / 1e3:.1f} kHz {20 * math.log10(g):.3f} dB"
                                              for f, g in gains.items()))
                print(f"aaf_model_db_{mode} = {db:.6g}")
        else:
            plot(args.run_folder, args.out, args.marks, args.caption, args.corner)
    except (AliasError, model.ModelError, OSError) as exc:
        print(f"alias: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
