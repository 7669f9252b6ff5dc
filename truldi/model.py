"""The real-number model (model/*.sv) run from Python: its parameters, Icarus, and its figures.

Parameters are written as "name value" lines (capacitors in fF, resistors in Ohm, gains, unity-gain
frequencies in Hz, the usable phase time in s, the buffer's offset in V) and the OTA's DC curve as
"out vd" lines; model/truldi.sv reads them. The model runs in one of three ways:

- impulse: a unit input sample at clock 0, linear OTAs (vd = out / A). The model is then linear and
  time-invariant from clock to clock, so the DFT of its impulse response is its frequency response
  at any frequency, and the sweep of the band is taken from it (`figures`, truldi.figures
  definitions, on the same band as truldi.design.filter_figures);
- sine: a sine at a ratio of the clock, with each OTA on its DC curve; THD from the coherent DFT
  of the settled output (`thd`);
- tone: a tone at the pins, through the prefilter, with clk and range driven as a user would
  (`tone_run`; alias rejection and the sweep in truldi.alias).

The first two drive the input branch one clock at a time and leave the prefilter out.
"""
from __future__ import annotations

import math
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from truldi import aaf, design
from truldi.figures import figures_of

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / f for f in ("ota.sv", "integrator.sv", "resonator.sv", "leapfrog.sv",
                                         "aaf.sv", "truldi.sv", "truldi_tb.sv")]
TOP = "truldi_tb"
NON_OVERLAP_S = 10e-9           # phase time lost to non-overlap and edges (truldi.design)
IMPULSE_CLOCKS = 4096
TAIL_SHARE = 1 / 8              # the last eighth of the impulse response must have died away
TAIL_LIMIT = 1e-9               # relative to its peak
SINE_RATIO = 0.1                # the centre, clock/10
SINE_PEAK_V = 0.2               # output peak
SINE_SETTLE = 2000              # clocks before the record (about 23 time constants of the poles)
SINE_RECORD = 1000              # clocks analysed, a whole number of periods
LEAKAGE_LIMIT = 1e-6            # power outside DC, the fundamental and its harmonics, relative


PREFILTER_STEPS = 64            # Runge-Kutta steps a clock (tests/test_alias.py: converged)


class ModelError(Exception):
    """The model gives no figures."""


def prefilter_values():
    """{section: (R1, R2, C1, C2)} in Ohm and F, fast mode: the drawn values at tt
    (truldi.aaf.drawn_values)."""
    return aaf.drawn_values()


def no_loads():
    return {k: (0.0, 0.0, 0.0, 0.0) for k in aaf.SECTIONS}


WIRES = ("cmid", "cbr", "c1w", "c1sw", "c2sw")


def no_wires():
    return {k: (0.0,) * len(WIRES) for k in aaf.SECTIONS}


@dataclass
class Prefilter:
    """The prefilter as the model takes it (model/aaf.sv's equations).

    values {section: (R1, R2, C1, C2)} in Ohm and F, the fast mode's arrays (prefilter_values);
    loads {section: (cin, cload, cs1, cs2)} in F: the amplifier's input besides C2, the section's
    output, and the switch nodes on which the copies of C1 and C2 float in the fast mode (0: none);
    wires {section: (cmid, cbr, c1w, c1sw, c2sw)} in F (WIRES): the middle node's wiring to agnd, the
    wiring across R2 (middle node to the amplifier's input), beside C1, beside the copy of C1 (its
    switch node to the output) and beside the copy of C2 (the amplifier's input to its switch node);
    the corner's scales of every resistor and capacitor; the source's resistance; the amplifier in
    each mode: its unity-gain frequency ft (0: an ideal follower), its zero fz (0: none), its output
    impedance rout + 1 / (s cout) (cout 0: none) and its input capacitance cin; the steps a clock;
    on = False for a filter without the prefilter."""
    values: dict = field(default_factory=prefilter_values)
    r_scale: float = 1.0
    c_scale: float = 1.0
    r_source: float = aaf.R_SOURCE
    ft_fast: float = 0.0
    ft_slow: float = 0.0
    steps: int = PREFILTER_STEPS
    on: bool = True
    loads: dict = field(default_factory=no_loads)
    wires: dict = field(default_factory=no_wires)
    fz_fast: float = 0.0
    fz_slow: float = 0.0
    rout_fast: float = 0.0
    rout_slow: float = 0.0
    cout_fast: float = 0.0
    cout_slow: float = 0.0
    cin_fast: float = 0.0
    cin_slow: float = 0.0

    def lines(self) -> list:
        if set(self.values) != set(aaf.SECTIONS) or set(self.loads) != set(aaf.SECTIONS) \
                or set(self.wires) != set(aaf.SECTIONS):
            raise ModelError("the prefilter's sections are not those of truldi.aaf")
        rows = [("aaf_on", 1.0 if self.on else 0.0), ("aaf_steps", float(self.steps)),
                ("aaf_r_source", self.r_source), ("aaf_r_scale", self.r_scale),
                ("aaf_c_scale", self.c_scale), ("aaf_ft_fast", self.ft_fast),
                ("aaf_ft_slow", self.ft_slow)]
        for k in aaf.SECTIONS:
            r1, r2, c1, c2 = self.values[k]
            rows += [(f"aaf_r1_{k}", r1), (f"aaf_r2_{k}", r2), (f"aaf_c1_{k}", c1 * 1e15),
                     (f"aaf_c2_{k}", c2 * 1e15)]
        rows += [("aaf_fz_fast", self.fz_fast), ("aaf_fz_slow", self.fz_slow),
                 ("aaf_rout_fast", self.rout_fast), ("aaf_rout_slow", self.rout_slow),
                 ("aaf_cout_fast", self.cout_fast * 1e15), ("aaf_cout_slow", self.cout_slow * 1e15),
                 ("aaf_cin_amp_fast", self.cin_fast * 1e15), ("aaf_cin_amp_slow", self.cin_slow * 1e15)]
        for i, name in enumerate(("cin", "cload", "cs1", "cs2")):
            rows += [(f"aaf_{name}_{k}", self.loads[k][i] * 1e15) for k in aaf.SECTIONS]
        for i, name in enumerate(WIRES):
            rows += [(f"aaf_{name}_{k}", self.wires[k][i] * 1e15) for k in aaf.SECTIONS]
        return rows

    def amplifier(self, rng: int) -> tuple:
        """(ft, fz, rout, cout, cin) of the amplifier in the mode rng."""
        if rng:
            return self.ft_slow, self.fz_slow, self.rout_slow, self.cout_slow, self.cin_slow
        return self.ft_fast, self.fz_fast, self.rout_fast, self.cout_fast, self.cin_fast


@dataclass
class Parameters:
    """Everything the model takes: capacitors (design.Caps, fF), each virtual ground's parasitic
    cpar (fF), each OTA's gain, its unity-gain frequency in each phase {(k, phase): Hz}, the
    buffers' gain and offset (V), the usable phase time (s) and the OTA's DC curve (out, vd)."""
    caps: design.Caps
    cpar: dict
    gain: dict
    bandwidth: dict
    t_usable: float
    buffer_gain: float = 1.0
    buffer_offset: float = 0.0
    curve: np.ndarray = field(default=None, repr=False)
    prefilter: Prefilter = field(default_factory=Prefilter)


def usable_time(fclk):
    return 0.5 / fclk - NON_OVERLAP_S


def ideal(caps=design.UNITS, unit_ff=design.UNIT_FF, gain=1e9, cpar=0.0, cin=design.CIN_BUF,
          comp=True, fclk=design.F_CLK_FAST):
    """Parameters of the ideal filter: every OTA of `gain`, settling complete, ideal buffers.
    cpar and cin are shares of Ck, as in truldi.design.build_net; comp=False leaves out Cc and
    rests the input capacitors on agnd (buffer gain 0), which is build_net(comp=False)."""
    ck = {k: v * unit_ff for k, v in caps.ck.items()}
    c = design.Caps(ck, {b: v * unit_ff for b, v in caps.branch.items()},
                    {r: (v * unit_ff if comp else 0.0) for r, v in caps.cc.items()})
    g = gain if isinstance(gain, dict) else {k: gain for k in ck}
    return Parameters(c, {k: (design.share(cpar, k) + (cin if comp else 0.0)) * ck[k] for k in ck}, g,
                      {(k, p): 1e18 for k in ck for p in (1, 2)}, usable_time(fclk),
                      buffer_gain=1.0 if comp else 0.0)


def from_blocks(resonators, blocks, fclk=design.F_CLK_FAST):
    """Parameters at a corner: capacitors from the netlists (truldi.capread) at the unit value
    simulated there, and the block figures (truldi.blocks). Each virtual ground's parasitic is its
    wiring plus the OTA's and the buffer's input capacitance."""
    from truldi import capread
    caps, vg = capread.filter_caps(resonators, blocks.unit_ff)
    cpar = {k: vg.get(k, 0.0) + blocks.ota_cin_ff(k) + blocks.buffer["cin_ff"] for k in caps.ck}
    return Parameters(caps, cpar, {k: blocks.gain(k) for k in caps.ck},
                      {(k, p): blocks.bandwidth(k, p) for k in caps.ck for p in (1, 2)},
                      usable_time(fclk), blocks.buffer["gain"], blocks.buffer["offset_mv"] / 1000,
                      blocks.curve)


def parameter_lines(p: Parameters) -> list:
    c = p.caps
    if set(c.ck) != {1, 2, 3, 4} or set(c.branch) != set(design.UNITS.branch) \
            or set(c.cc) != set(design.RESONATORS):
        raise ModelError("the capacitors are not those of the filter")
    rows = [("t_usable", p.t_usable), ("buffer_gain", p.buffer_gain),
            ("buffer_offset", p.buffer_offset)]
    for k in (1, 2, 3, 4):
        rows += [(f"ck_{k}", c.ck[k]), (f"cpar_{k}", p.cpar[k]), (f"gain_{k}", p.gain[k]),
                 (f"bw_{k}_1", p.bandwidth[(k, 1)]), (f"bw_{k}_2", p.bandwidth[(k, 2)])]
    rows += [(f"c_{d}_{s}", v) for (d, s), v in c.branch.items()]
    rows += [(f"cc_{r}", v) for r, v in c.cc.items()]
    rows += p.prefilter.lines()
    for name, v in rows:
        if not math.isfinite(v):
            raise ModelError(f"parameter {name} is {v}")
    return [f"{name} {v:.17g}" for name, v in rows]


def compile_model(folder) -> Path:
    Path(folder).mkdir(parents=True, exist_ok=True)
    vvp = Path(folder) / "truldi.vvp"
    try:
        p = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(vvp), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise ModelError("iverilog not found") from None
    if p.returncode != 0 or not vvp.is_file():
        raise ModelError(f"iverilog failed: {p.stdout}{p.stderr}")
    return vvp


def run(p: Parameters, folder, mode, clocks, amplitude=None, ratio=None, use_curve=False, tag=None,
        tone=None, vvp=None):
    """v2 per clock (V less agnd) from one run of the model in `folder`; in the tone mode, with
    tone = ([(freq_hz, amplitude_v), ...], fclk_hz, range), an array of (ins, out) rows. vvp: a
    model compiled before."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tag = tag or mode
    params = folder / f"model_{tag}.par"
    params.write_text("\n".join(parameter_lines(p)) + "\n")
    out = folder / f"model_{tag}.out"
    args = [f"+params={params}", f"+out={out}", f"+mode={mode}", f"+clocks={clocks}"]
    if amplitude is not None:
        args.append(f"+amplitude={float(amplitude):.17g}")
    if ratio is not None:
        args.append(f"+ratio={float(ratio):.17g}")
    if tone is not None:
        tones, fclk, rng = tone
        path = folder / f"model_{tag}.tones"
        path.write_text("".join(f"{float(f):.17g} {float(a):.17g}\n" for f, a in tones))
        args += [f"+tones={path}", f"+fclk={float(fclk):.17g}", f"+range={int(rng)}"]
    if use_curve:
        if p.curve is None:
            raise ModelError("no OTA curve")
        curve = folder / f"model_{tag}.curve"
        curve.write_text("".join(f"{o:.12g} {v:.12g}\n" for o, v in p.curve))
        args.append(f"+curve={curve}")
    vvp = vvp or compile_model(folder)
    if out.exists():
        out.unlink()
    try:
        r = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True,
                           timeout=600)
    except FileNotFoundError:
        raise ModelError("vvp not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError("the model ran over 600 s") from None
    (folder / f"model_{tag}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        raise ModelError(f"the model stopped: {(r.stdout + r.stderr).strip()[-500:]}")
    if tone is not None:
        return read_rows(out, clocks, 2)
    return read_output(out, clocks)


def tone_run(p: Parameters, folder, tones, fclk, rng, clocks, tag="tone", vvp=None):
    """Tones [(freq_hz, amplitude_v), ...] at the pins, clk at fclk and range rng: (ins, out) after
    each falling edge of clk, clocks of each (V less agnd)."""
    rows = run(p, folder, "tone", clocks, tag=tag, tone=(tones, fclk, rng), vvp=vvp)
    return rows[:, 0], rows[:, 1]


def read_rows(path, clocks, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model output {path}")
    rows = []
    for line in path.read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise ModelError(f"{path}: a value is not a number") from None
        if len(rows[-1]) != columns:
            raise ModelError(f"{path}: a line of {len(rows[-1])} values, not {columns}")
    y = np.array(rows, dtype=float).reshape(-1, columns)
    if len(y) != clocks or not np.all(np.isfinite(y)):
        raise ModelError(f"{path}: {len(y)} finite lines, not {clocks}")
    return y


def read_output(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model output {path}")
    try:
        y = np.array([float(x) for x in path.read_text().split()])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if y.size != clocks or not np.all(np.isfinite(y)):
        raise ModelError(f"{path}: {y.size} finite values, not {clocks}")
    return y


def response(h, freqs, fclk):
    """H(f) = sum h[n] exp(-j 2 pi f n / fclk) from the impulse response h."""
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    n = np.arange(len(h))
    return np.exp(-2j * np.pi * np.outer(f, n) / fclk) @ np.asarray(h)


def figures(h, fclk=design.F_CLK_FAST):
    """The specification's figures of the impulse response h (truldi.figures definitions); the
    response must have died away in its last eighth."""
    h = np.asarray(h, dtype=float)
    peak = np.max(np.abs(h)) if h.size else 0.0
    if h.size < 64 or not np.all(np.isfinite(h)) or peak <= 0:
        raise ModelError("no impulse response")
    tail = np.max(np.abs(h[int(len(h) * (1 - TAIL_SHARE)):]))
    if tail > TAIL_LIMIT * peak:
        raise ModelError(f"the impulse response has not died away: {tail / peak:.2e} of its peak "
                         "at the end")
    f0 = fclk / 10
    scale = fclk / design.F_CLK_FAST
    grid = np.linspace(f0 - 160e3 * scale, f0 + 160e3 * scale, 1601)
    try:
        return figures_of(lambda f: np.abs(response(h, f, fclk)), fclk, grid,
                          offset_hz=100e3 * scale)
    except ValueError as exc:
        raise ModelError(f"no figures: {exc}") from None


def thd(y, ratio=SINE_RATIO):
    """THD (dBc) and the fundamental's amplitude of a record holding whole periods of a sine at `ratio` of the sample rate, from
    its DFT: every harmonic folds onto a bin of the first half period, so the distortion is the
    power in the bins of harmonics 2 to period/2 over that of the fundamental."""
    y = np.asarray(y, dtype=float)
    period = 1 / ratio
    if abs(period - round(period)) > 1e-9 or round(period) < 3:
        raise ModelError(f"ratio {ratio} is not one over a whole number of samples")
    period = int(round(period))
    if y.size < 2 * period or y.size % period or not np.all(np.isfinite(y)):
        raise ModelError(f"a record of {y.size} samples is not whole periods of {period}")
    x = np.fft.rfft(y)
    cycles = y.size // period
    amp = np.abs(x) * 2 / y.size
    amp[0] /= 2
    if y.size % 2 == 0:
        amp[-1] /= 2
    harmonics = [m * cycles for m in range(2, period // 2 + 1)]
    fundamental = amp[cycles]
    if fundamental <= 0:
        raise ModelError("no fundamental")
    used = {0, cycles, *harmonics}
    rest = sum(amp[i] ** 2 for i in range(len(amp)) if i not in used)
    if rest > LEAKAGE_LIMIT * fundamental ** 2:
        raise ModelError("power between the harmonics: the record is not settled or not coherent")
    dist = math.sqrt(sum(amp[i] ** 2 for i in harmonics))
    if dist == 0:
        return -math.inf, float(fundamental)
    return 20 * math.log10(dist / fundamental), float(fundamental)


def impulse_response(p: Parameters, folder, clocks=IMPULSE_CLOCKS):
    """v2 per clock for a unit input sample at clock 0. The buffers' offset is left out, since
    it would add a constant output to the response."""
    return run(replace(p, buffer_offset=0.0), folder, "impulse", clocks, 1.0)


def centre_thd(p: Parameters, folder, gain_at_centre):
    """THD at 200 mV peak output at the centre, each OTA on its DC curve. Returns (thd_dbc, the
    output's amplitude). The input is set from the linear model's gain at the centre."""
    amplitude = SINE_PEAK_V / gain_at_centre
    y = run(p, folder, "sine", SINE_SETTLE + SINE_RECORD, amplitude, SINE_RATIO, use_curve=True)
    return thd(y[SINE_SETTLE:])


def main(argv=None) -> int:
    """python3 -m truldi.model params FILE [--slow] [--ideal-amplifier]: the parameter file of
    the ideal design (its capacitor counts, ideal OTAs and buffers, settling complete) with the
    prefilter of its parts at tt (truldi.aaf.PARTS_TT, truldi.aafparts), for model/truldi.sv's
    PARAMS."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m truldi.model")
    sub = ap.add_subparsers(dest="what", required=True)
    pa = sub.add_parser("params")
    pa.add_argument("file")
    pa.add_argument("--slow", action="store_true", help="the slow mode's phase time")
    pa.add_argument("--ideal-amplifier", action="store_true",
                    help="the prefilter's amplifiers ideal")
    args = ap.parse_args(argv)
    from truldi import aafparts
    p = ideal(gain=1e9, fclk=design.F_CLK_SLOW if args.slow else design.F_CLK_FAST)
    p.prefilter = aafparts.prefilter(aafparts.parse_parts(aaf.PARTS_TT))
    if args.ideal_amplifier:
        p.prefilter = replace(p.prefilter, ft_fast=0.0, ft_slow=0.0)
    try:
        path = Path(args.file)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(parameter_lines(p)) + "\n")
    except (ModelError, OSError) as exc:
        print(f"model: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
