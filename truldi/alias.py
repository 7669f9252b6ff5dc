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

Corner scales: one ngspice run of the kit's res_high_po and cap_mim_m3_1 at the prefilter's sizes
through the corner's header (benches/aaf_scales.sp), each against its nominal value.

    python3 -m truldi.alias rejection [--r-scale X] [--c-scale Y] [--ft-fast HZ] [--ft-slow HZ]
    python3 -m truldi.alias plot RUN_FOLDER --out doc/aliasing.png [--marks CSV]
"""
from __future__ import annotations

import argparse
import csv
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from truldi import aaf, design, model

ROOT = Path(__file__).resolve().parents[1]
SCALES_BODY = ROOT / "benches" / "aaf_scales.sp"

IMAGE_SETTLE = 64           # clocks before the record: the slowest mode of the prefilter (ss_hot,
                            # 2.9 clocks) decays by e^-22 in them, to 1e-5 of the weakest image
IMAGE_RECORD = 40           # four periods of fc
SWEEP_SETTLE = 40
SWEEP_RECORD = 200          # clocks of a sweep run; its tones sit on bins of 1 / 200 of the clock
ZONES = 4                   # half-clock zones from DC to twice the clock

AMP_FT_FAST_HZ = model.AMP_FT_FAST_HZ
AMP_FT_SLOW_HZ = model.AMP_FT_SLOW_HZ

# Drawn sizes of the prefilter's devices as the scale run simulates them, until truldi.aaf gives
# its own: every capacitor an array of the resonators' 3 x 3 um unit (design.UNIT_FF at nominal),
# every resistor one res_high_po strip of RESISTOR_W_UM whose length gives its value at the
# kit's nominal sheet resistance.
UNIT_UM = 3.0
RESISTOR_W_UM = 1.41
SHEET_OHM = 325.0           # res_high_po, nominal
SCALE_RANGE = (0.5, 1.5)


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


# ---------------------------------------------------------------- corner scales
def resistor_size(r_ohm=aaf.R_OHM):
    """(W, L) in um of the res_high_po strip that the scale run takes for r_ohm."""
    return RESISTOR_W_UM, r_ohm / SHEET_OHM * RESISTOR_W_UM


def write_scale_deck(folder, header, corner="corner") -> Path:
    rw, rl = resistor_size()
    lines = [f"* aaf_scales at {corner}: the prefilter's resistor and capacitor unit",
             f".include {Path(header).resolve()}",
             f".param rw={rw:.4f} rl={rl:.4f} cw={UNIT_UM:.3f} cl={UNIT_UM:.3f}",
             f".include {SCALES_BODY}", ".end"]
    path = Path(folder) / "aaf_scales.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def parse_scales(text):
    """(r_scale, c_scale) from the deck's printout: its resistor against aaf.R_OHM and its unit
    against design.UNIT_FF."""
    found = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0] == "aaf_scales:":
            raise AliasError(line.strip())
        if w and w[0] == "aaf_scales":
            if len(w) != 5 or w[1] != "r_ohm" or w[3] != "c_ff":
                raise AliasError(f"garbled line: {line.strip()}")
            try:
                found.append((float(w[2]), float(w[4])))
            except ValueError:
                raise AliasError(f"garbled line: {line.strip()}") from None
    if len(found) != 1:
        raise AliasError(f"the scale run printed {len(found)} aaf_scales lines")
    r, c = found[0]
    scales = (r / aaf.R_OHM, c / design.UNIT_FF)
    lo, hi = SCALE_RANGE
    for name, s in zip(("r_scale", "c_scale"), scales):
        if not (math.isfinite(s) and lo <= s <= hi):
            raise AliasError(f"{name} = {s:g} outside {lo:g} to {hi:g}")
    return scales


def corner_scales(folder, header, corner="corner", timeout=120):
    """(r_scale, c_scale) at the corner of `header`, from one ngspice run in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_scale_deck(folder, header, corner)
    try:
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError:
        raise AliasError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise AliasError(f"ngspice ran over {timeout} s") from None
    (folder / "aaf_scales.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise AliasError(f"the scale run failed, ngspice exit {p.returncode}: "
                         f"{(p.stdout + p.stderr).strip()[-300:]}")
    return parse_scales(p.stdout)


def prefilter_at(r_scale, c_scale, ft_fast=AMP_FT_FAST_HZ, ft_slow=AMP_FT_SLOW_HZ):
    return model.Prefilter(r_scale=r_scale, c_scale=c_scale, ft_fast=ft_fast, ft_slow=ft_slow)


def prefilter_response(f, pre: model.Prefilter, rng):
    """H(j 2 pi f) of the model's prefilter equations, each follower K = 1 / (1 + s / wt):

        H = K / (1 + s (R1 + R2) C2 + s R1 C1 (1 - K) + s^2 R1 R2 C1 C2)

    which is truldi.aaf.response when every wt is infinite (ft = 0)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    ft = pre.ft_slow if rng else pre.ft_fast
    k = 1.0 if ft == 0 else 1.0 / (1.0 + s / (2 * math.pi * ft))
    m = pre.c_scale * (2.0 if rng else 1.0)
    h = np.ones_like(s)
    for i, sec in enumerate(aaf.SECTIONS):
        r1, r2, c1, c2 = pre.values[sec]
        r1 = r1 * pre.r_scale + (pre.r_source if i == 0 else 0.0)
        r2, c1, c2 = r2 * pre.r_scale, c1 * m, c2 * m
        h = h * k / (1 + s * (r1 + r2) * c2 + s * r1 * c1 * (1 - k) + s * s * r1 * r2 * c1 * c2)
    return h


# ---------------------------------------------------------------- the transistors' figure
def transistor_figure(text, name="aaf_alias_db"):
    """The one `name = value` line of a deck's or post script's printout."""
    found = [ln.split("=", 1)[1].strip() for ln in text.splitlines()
             if ln.split("=", 1)[0].strip() == name and "=" in ln]
    if len(found) != 1:
        raise AliasError(f"the transistor run printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise AliasError(f"{name} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise AliasError(f"{name} is {value}")
    return value


def model_difference_db(model_db, transistor_db):
    """aaf_model_diff_db: the model's alias rejection less the transistors'."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise AliasError("an alias rejection is not finite")
    return model_db - transistor_db


# ---------------------------------------------------------------- plot
def read_marks(path, fclk_of_mode):
    """Points of the transistor filter from a CSV: either rows "mode,freq_hz,rel_db" (a tone's gain
    relative to the gain at fc), or signoff's spec/values.csv, whose rows aaf_alias_fast and
    aaf_alias_slow (the worst image's rejection) are marked at fclk - fc."""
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
            for mode in fclk_of_mode:
                if r["row"] == f"aaf_alias_{mode}":
                    try:
                        value = float(r["value"])
                    except (TypeError, ValueError):
                        raise AliasError(f"{path}: garbled row {r}") from None
                    fclk = fclk_of_mode[mode]
                    marks.append((mode, fclk - aaf.FC_RATIO * fclk, -value, r["where"]))
    else:
        raise AliasError(f"{path}: neither mode,freq_hz,rel_db nor signoff's values.csv")
    for mode, *_ in marks:
        if mode not in fclk_of_mode:
            raise AliasError(f"{path}: unknown mode {mode}")
    if not marks:
        raise AliasError(f"{path}: no point of the prefilter")
    return marks


def plot(run_folder, out, marks_csv=None, caption=""):
    """The sweep of both modes, with and without the prefilter, from RUN_FOLDER/sweep_MODE.txt
    (the `aliasing` bench), relative to the gain at fc."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    modes = {"fast": design.F_CLK_FAST, "slow": design.F_CLK_SLOW}
    marks = read_marks(marks_csv, modes) if marks_csv else []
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
    rj = sub.add_parser("rejection", help="the model's alias rejection, ideal switched-capacitor part")
    rj.add_argument("--r-scale", type=float, default=1.0)
    rj.add_argument("--c-scale", type=float, default=1.0)
    rj.add_argument("--ft-fast", type=float, default=AMP_FT_FAST_HZ)
    rj.add_argument("--ft-slow", type=float, default=AMP_FT_SLOW_HZ)
    rj.add_argument("--folder", default="build/alias")
    pl = sub.add_parser("plot", help="the sweep plot from a run of the aliasing bench")
    pl.add_argument("run_folder")
    pl.add_argument("--out", required=True)
    pl.add_argument("--marks", default=None)
    pl.add_argument("--caption", default="")
    args = ap.parse_args(argv)
    try:
        if args.what == "rejection":
            p = replace(model.ideal(gain=1e9),
                        prefilter=prefilter_at(args.r_scale, args.c_scale, args.ft_fast,
                                               args.ft_slow))
            for mode, fclk, rng in (("fast", design.F_CLK_FAST, 0), ("slow", design.F_CLK_SLOW, 1)):
                db, gains = alias_rejection(p, args.folder, fclk, rng)
                print(f"{mode}: " + ", ".join(f"{f / 1e3:.1f} kHz {20 * math.log10(g):.3f} dB"
                                              for f, g in gains.items()))
                print(f"aaf_model_db_{mode} = {db:.6g}")
        else:
            plot(args.run_folder, args.out, args.marks, args.caption)
    except (AliasError, model.ModelError, OSError) as exc:
        print(f"alias: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
