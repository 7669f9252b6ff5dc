"""The command benches `model` and `agreement` (signoff/truldi.toml) and `response`
(closing/response.toml), one corner a run.

    python3 -m truldi.modelbench model
    python3 -m truldi.modelbench agreement
    python3 -m truldi.modelbench response
    python3 -m truldi.modelbench aaf
    python3 -m truldi.modelbench aliasing

All run in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; model and agreement in the fast
mode (4.65 MHz, range 0), response in both.

model: capacitors from the netlists (truldi.capread: each resonator as extracted where
$SIGNOFF_NETLIST holds it, otherwise from its hand-written level in spice/), block figures at the corner
(truldi.blocks), then the model (truldi.model): its impulse response gives rejection_db (the
lesser side at the centre +-100 kHz), fc_err_pct, bw_err_pct and gain_db; a sine of 200 mV peak
at the output at the centre, every OTA on its DC curve, gives thd_dbc.

agreement: the same model, and the transistor filter of benches/filter_fast.sp (its body
benches/filter.inc, every .include inlined except the levels that $SIGNOFF_NETLIST holds) fitted
by truldi.fit; fc_diff_pct = 100 (model centre - transistor centre) / transistor centre.

response: the model bench in each mode (the slow one with the bias at range high and a 2.325 MHz
clock, its rejection at the centre +-50 kHz), with the response on the band written for the
datasheet's curves (truldi.curves).

aaf: the prefilter's parts at the corner (truldi.aafparts.corner_parts, one ngspice run of its
resistor segments, a capacitor unit and its amplifier as a follower), then the model's alias
rejection at ins in each mode (truldi.alias.alias_rejection): aaf_model_db_fast and
aaf_model_db_slow. The switched-capacitor part does not enter the figure (every image lands on fc),
so it runs as the ideal design. The model's agreement with the transistors is read in the aaf_alias
bench itself (truldi.aafbench), from the same parts measured in its own run.

aliasing: the corner's parts and, in each mode, the model bench's parameters and the sweep from
near DC to twice the clock (truldi.alias.sweep), written to sweep_MODE.txt for the plot
(python3 -m truldi.alias plot).

Any failed simulation, fit or model run prints the reason and exits 1, with no figure.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from truldi import aafparts, alias, blocks, capread, design, model

ROOT = Path(__file__).resolve().parents[1]
FCLK = design.F_CLK_FAST
FILTER_DECK = ROOT / "benches" / "filter_fast.sp"
FIT = [sys.executable, "-m", "truldi.fit", "--fclk", repr(FCLK), "--in-phase", "p1",
       "--out-phase", "p1", "--clocks", "300"]      # benches/filter.inc's run length
FILTER_MINUTES = 80


class BenchError(Exception):
    """The bench gives no figures."""


def environment():
    """(folder, header, netlist, corner) from signoff's variables."""
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [v for v in need if not os.environ.get(v)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    folder, header, netlist = (Path(os.environ[v]) for v in need)
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"no file {p}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "corner")


def model_at_corner(folder, header, netlist, corner, log=print, slow=False):
    """Capacitors, block figures and the model's linear figures, in the fast mode or, slow=True,
    the slow one. Returns (Parameters, figures, impulse response)."""
    fclk = design.F_CLK_SLOW if slow else FCLK
    found = capread.read_filter(netlist, ROOT)
    resonators = {n: r for n, (r, _) in found.items()}
    for n, (r, src) in found.items():
        log(f"model: {n} from {src}")
    caps, vg = capread.filter_caps(resonators, design.UNIT_FF)
    b = blocks.characterise(folder, header, netlist, caps, vg, corner, slow=slow)
    p = model.from_blocks(resonators, b, fclk)
    log(f"model: unit {b.unit_ff:.3f} fF, buffer gain {b.buffer['gain']:.5f}, "
        f"offset {b.buffer['offset_mv']:.3f} mV, cin {b.buffer['cin_ff']:.1f} fF")
    for k in (1, 2, 3, 4):
        log(f"model: {design.NAMES[k]} A {p.gain[k]:.0f}, B {p.bandwidth[(k, 1)] / 1e6:.1f} / "
            f"{p.bandwidth[(k, 2)] / 1e6:.1f} MHz (phase 1 / 2), Ck {p.caps.ck[k]:.1f} fF, "
            f"cpar {p.cpar[k]:.1f} fF")
    h = model.impulse_response(p, folder)
    return p, model.figures(h, fclk), h


def model_bench():
    folder, header, netlist, corner = environment()
    p, f, h = model_at_corner(folder, header, netlist, corner)
    gain = abs(model.response(h, [FCLK / 10], FCLK)[0])
    thd_dbc, peak = model.centre_thd(p, folder, gain)
    print(f"model: sel_lo_db {f['sel_lo_db']:.4f} sel_hi_db {f['sel_hi_db']:.4f}, "
          f"sine {peak * 1000:.1f} mV peak at the output")
    print(f"rejection_db = {f['selectivity_db']:.6g}")
    print(f"thd_dbc = {thd_dbc:.6g}")
    print(f"fc_err_pct = {f['fc_err_pct']:.6g}")
    print(f"bw_err_pct = {f['bw_err_pct']:.6g}")
    print(f"gain_db = {f['gain_db']:.6g}")


# ---------------------------------------------------------------- the transistor filter
def defined_subckts(path) -> set:
    text = Path(path).read_text(errors="replace").lower()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M))


def inline(path, provided: set, seen=()) -> list:
    """The lines of a deck with every .include expanded in place, except files that define a
    subcircuit among `provided` (the netlist's), which are left out."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"no file {path}")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.I)
        if not m:
            out.append(line)
            continue
        target = (path.parent / m.group(1).strip("'\"")).resolve()
        if target.is_file() and defined_subckts(target) & provided:
            out.append(f"* {m.group(1)}: taken from the netlist")
            continue
        out.extend(inline(target, provided, seen + (path,)))
    return out


# the top level's blocks, whose inner nodes a flat extraction of truldi names BLOCK_NODE
BLOCKS = ("xrin", "xrout", "xclk", "xbias")


def flat_probes(lines: list) -> list:
    """Probes of the blocks' inner nodes, v(xdut.xrin.vgl), in the form of a flat truldi,
    v(xdut.xrin_vgl), as signoff writes them in a plain deck."""
    pattern = re.compile(r"\b(xdut\.(?:%s))\.(\S+?)(?=\))" % "|".join(BLOCKS), flags=re.I)
    return [pattern.sub(lambda m: m.group(1) + "_" + m.group(2).replace(".", "_"), ln) for ln in lines]


def filter_deck(folder, header, netlist, deck=FILTER_DECK) -> Path:
    """run.sp: the deck's title, the header and netlist, then the deck's body inlined. Where the
    netlist holds truldi itself (the drawn core, extracted flat), the blocks' inner nodes are
    probed by their flat names."""
    provided = defined_subckts(netlist)
    lines = inline(deck, provided)
    if "truldi" in provided:
        lines = flat_probes(lines)
    if not lines or lines[0].startswith("."):
        raise BenchError(f"{deck} has no title line")
    text = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    text += lines[1:]
    path = Path(folder) / "filter_fast.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def transistor_centre(folder, header, netlist):
    """Centre frequency (Hz) of the transistor filter at this corner, from truldi.fit."""
    deck = filter_deck(folder, header, netlist)
    log = Path(folder) / "filter_fast.log"
    try:
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                           text=True, timeout=FILTER_MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"the filter ran over {FILTER_MINUTES} minutes") from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"the filter run failed, ngspice exit {p.returncode} (see {log})")
    fit = subprocess.run([*FIT, str(Path(folder) / "samples.txt")], capture_output=True,
                         text=True, timeout=600, cwd=ROOT)
    (Path(folder) / "fit.log").write_text(fit.stdout + fit.stderr)
    if fit.returncode != 0:
        raise BenchError(f"the fit failed: {fit.stdout.strip()} {fit.stderr.strip()}")
    return fit_figure(fit.stdout, "fc_hz")


def fit_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the fit printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the fit's {name} is not a number: {found[0]}") from None
    if not value > 0:
        raise BenchError(f"the fit's {name} is {value}")
    return value


def centre_difference_pct(model_hz, transistor_hz):
    if not (model_hz > 0 and transistor_hz > 0):
        raise BenchError("a centre frequency is not positive")
    return 100.0 * (model_hz - transistor_hz) / transistor_hz


def agreement_bench():
    folder, header, netlist, corner = environment()
    _, f, _ = model_at_corner(folder, header, netlist, corner)
    fc_transistor = transistor_centre(folder, header, netlist)
    print(f"agreement: model centre {f['fc_hz']:.2f} Hz, transistors {fc_transistor:.2f} Hz")
    print(f"fc_diff_pct = {centre_difference_pct(f['fc_hz'], fc_transistor):.6g}")


# ---------------------------------------------------------------- both modes, for the datasheet
RESPONSE_POINTS = 641


def response_bench():
    """The model in each mode: its figures, its response on the band (response_MODE.txt, Hz and
    dB) and the THD sine (MODE/model_sine.out), for the datasheet's curves."""
    folder, header, netlist, corner = environment()
    for mode, slow in (("fast", False), ("slow", True)):
        fclk = design.F_CLK_SLOW if slow else FCLK
        sub = folder / mode
        sub.mkdir(parents=True, exist_ok=True)
        p, f, h = model_at_corner(sub, header, netlist, corner, slow=slow)
        span = 160e3 * fclk / FCLK
        grid = np.linspace(fclk / 10 - span, fclk / 10 + span, RESPONSE_POINTS)
        db = 20 * np.log10(np.abs(model.response(h, grid, fclk)))
        (folder / f"response_{mode}.txt").write_text(
            "".join(f"{x:.3f} {y:.5f}\n" for x, y in zip(grid, db)))
        gain = abs(model.response(h, [fclk / 10], fclk)[0])
        thd_dbc, _ = model.centre_thd(p, sub, gain)
        for name in ("fc_err_pct", "bw_err_pct", "gain_db", "selectivity_db"):
            print(f"{name}_{mode} = {f[name]:.6g}")
        print(f"thd_dbc_{mode} = {thd_dbc:.6g}")


# ---------------------------------------------------------------- the prefilter
MODES = (("fast", design.F_CLK_FAST, 0), ("slow", design.F_CLK_SLOW, 1))


def prefilter_at_corner(folder, header, netlist, corner, log=print):
    pre = aafparts.prefilter(aafparts.corner_parts(folder, header, netlist, corner))
    log(f"aaf: parts at {corner}")
    for line in aafparts.describe(pre):
        log(line)
    return pre


def model_rejection(folder, pre, mode, fclk, rng, log=print):
    p = model.ideal(gain=1e9, fclk=fclk)
    p.prefilter = pre
    sub = Path(folder) / f"aaf_{mode}"
    db, gains = alias.alias_rejection(p, sub, fclk, rng)
    log(f"aaf: {mode} at ins: " + ", ".join(f"{f / 1e3:.1f} kHz {20 * np.log10(g):.3f} dB"
                                            for f, g in gains.items()))
    return db


def aaf_bench():
    folder, header, netlist, corner = environment()
    pre = prefilter_at_corner(folder, header, netlist, corner)
    for mode, fclk, rng in MODES:
        db = model_rejection(folder, pre, mode, fclk, rng)
        print(f"aaf_model_db_{mode} = {db:.6g}")


def aliasing_bench():
    folder, header, netlist, corner = environment()
    pre = prefilter_at_corner(folder, header, netlist, corner)
    for mode, fclk, rng in MODES:
        sub = folder / mode
        sub.mkdir(parents=True, exist_ok=True)
        p, f, h = model_at_corner(sub, header, netlist, corner, slow=bool(rng))
        p.prefilter = pre
        rows = alias.sweep(p, sub, fclk, rng, h)
        alias.write_sweep(folder / f"sweep_{mode}.txt", rows)
        print(f"aliasing: {mode}, tones from {rows[0, 0] / 1e3:.2f} kHz to "
              f"{rows[-1, 0] / 1e6:.4f} MHz in sweep_{mode}.txt")
        print(f"sweep_tones_{mode} = {len(rows)}")


BENCHES = {"model": model_bench, "agreement": agreement_bench, "response": response_bench,
           "aaf": aaf_bench, "aliasing": aliasing_bench}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m truldi.modelbench {'|'.join(BENCHES)}")
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, blocks.BlockError, capread.NetlistError, model.ModelError,
            alias.AliasError, aafparts.PartsError, OSError) as exc:
        print(f"{argv[0]} bench error: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
