"""Output noise and dynamic range of Truldi in fast mode: the `noise` command bench (row dynamic_range).

    python3 -m truldi.noise                          the bench, in $SIGNOFF_DIR (signoff runs it)
    python3 -m truldi.noise --plot CSV... --out PNG  doc/noise_breakdown.png from breakdown.csv files

The figure is an estimate from .noise plus sampled kT/C: ngspice has no periodic noise analysis. Every
source reaches the output v2 (out3 of the charge model) through the exact charge equations of
truldi.scnet with the product's capacitor counts, as a sequence sampled once a phase:

* kT/C. Every switched capacitor samples kT/C in each phase, independently. The source sits in series
  with its bottom plate (a unity buffer whose offset is the noise), so the charge model carries the
  charge into later phases. The transfer phase counts kT/C as if the OTA held its virtual ground.
* Amplifiers. An amplifier's input-referred noise is its offset input in the charge model. Its .noise
  in each phase's configuration (benches/noise_amps.sp) gives the density sampled at the end of that
  phase, Y(F) = onoise(F)^2 / G0^2, G0 the closed-loop gain at the centre, as if the configuration
  stood for ever (the sweep ends at 10 GHz). Sampling folds Y(|f + k fclk|) onto f. The band itself
  (k = 0, flicker and all) is the same noise in both phases and adds coherently, the phase 2 sample
  half a clock later; the aliases add in power, since their sign from phase to phase alternates with k.
  An OTA's virtual ground reaches the capacitors that rest on its buffer through that buffer and its
  switches (noise_amps' ac runs), so the part that the buffer does not pass is taken off; every other
  switch between an amplifier and the capacitors that sample it is left out, which overstates the
  folded part.
* Bias. Every case runs again on quiet copies of the bias lines, and the difference is the bias's part,
  which bias_psd sums over the amplifiers.

The output is read as its samples at the end of phase 1, so the hold's sinc shapes signal and noise
alike and is left out. dr_db = 20 log10(SIGNAL_PEAK_V / sqrt(2) / vn), with vn the rms output noise
from fclk/10 - 15 kHz to fclk/10 + 15 kHz: a 200 mV peak sine at the centre, rms over rms.

A failed simulation, a missing, garbled or non-finite result, or an operating point off agnd gives no
figure and exit status 1.
"""
from __future__ import annotations

import argparse
import csv
import itertools
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from truldi import design, loads

ROOT = Path(__file__).resolve().parents[1]
PARTS_DECK = ROOT / "benches" / "noise_parts.sp"
AMPS_DECK = ROOT / "benches" / "noise_amps.sp"
AAF_DECK = ROOT / "benches" / "noise_aaf.sp"
AAF_LEVEL = ROOT / "spice" / "aaf.sp"
AAF_TERM_SHARE = 0.01     # the aliases are summed past the last band whose term exceeds this share
AAF_BUDGET_PCT = 10.0     # the prefilter's share of the output noise power (architecture, section 2)

BOLTZMANN = 1.380649e-23
SIGNAL_PEAK_V = 0.2
OUTPUT = "out3"
BAND_POINTS = 121
SWEEP_START_HZ = 1e3
SWEEP_TOP_HZ = 10e9
OP_WINDOW_V = 0.05        # every case's output within this of agnd at its operating point
BIAS_EXCESS = 0.05        # quiet copy may read this share of power above the other (see estimate)
OTA_CASES = tuple(f"{design.NAMES[k].lower()}_{p}" for p in (1, 2) for k in (1, 2, 3, 4))
BUFFER_PHASE = {"bufl_in": 1, "bufl_out": 1, "bufc_in": 2, "bufc_out": 2}   # noise_amps.sp's wiring
GROUPS = ("ktc", "ota", "buffer", "bias", "aaf")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")


class NoiseError(Exception):
    """The bench gives no figure."""


# ---------------------------------------------------------------- charge model
def add_ktc(net):
    """Put a kT/C source in series with the bottom plate of every switched capacitor of net (one
    whose plates touch no source, amplifier or buffer); returns {source name: capacitance}."""
    held = {"agnd", *net.sources}
    held |= {n for a in net.amps for n in a[1:4]} | {n for b in net.buffers for n in b[1:3]}
    ktc, wired = {}, []
    for name, top, bottom, value in net.caps:
        if top in held or bottom in held:
            wired.append((name, top, bottom, value))
            continue
        wired.append((name, top, f"{bottom}_ktc", value))
        ktc[name] = (bottom, value)
    net.caps = wired
    for name, (bottom, _) in ktc.items():
        net.buffer(f"ktc_{name}", bottom, f"{bottom}_ktc", 1.0)
    return {f"ktc_{name}": value for name, (_, value) in ktc.items()}


def noise_net(caps=design.UNITS, cpar=design.CPAR, cin=design.CIN_BUF):
    """The filter's SCNet with its kT/C sources, and {source name: capacitor units}."""
    net = design.build_net(caps, cpar=cpar, cin=cin)
    return net, add_ktc(net)


def phase_gains(net, freqs, fclk, out=OUTPUT, phase=design.PHASE[3]):
    """H1, H2 (sources x freqs): the output sampled at the end of `phase`, per unit of each offset
    input (net.offsets() order) present in phase 1 only and in phase 2 only. With the same value in
    both phases the sum is net.response(out, freqs, fclk, phase, index)."""
    m1, n1 = net.phase_map(1)
    m2, n2 = net.phase_map(2)
    o = net.nodes.index(out)
    size = m1.shape[0]
    h1, h2 = [], []
    for z in np.exp(2j * np.pi * np.atleast_1d(np.asarray(freqs, dtype=float)) / fclk):
        if phase == 1:
            lhs = np.eye(size) - m1 @ m2 / z
            x1 = np.linalg.solve(lhs, n1[:, 1:])
            x2 = np.linalg.solve(lhs, m1 @ n2[:, 1:] / z)
        else:
            lhs = np.eye(size) - m2 @ m1 / z
            x1 = np.linalg.solve(lhs, m2 @ n1[:, 1:])
            x2 = np.linalg.solve(lhs, n2[:, 1:])
        h1.append(x1[o])
        h2.append(x2[o])
    return np.array(h1).T, np.array(h2).T


def band(fclk):
    """Frequencies of the integration band, fclk/10 +- half the nominal bandwidth."""
    half = fclk / design.BW_RATIO / 2
    return np.linspace(fclk / 10 - half, fclk / 10 + half, BAND_POINTS)


def rms(psd, freqs):
    """rms of a one-sided density over freqs (trapezoids)."""
    return math.sqrt(float(np.trapezoid(psd, freqs)))


def ktc_psd(h1, h2, farads, temp_k, fclk):
    """One-sided output density of a capacitor that samples kT/C in each phase."""
    var = BOLTZMANN * temp_k / farads
    return 2 * var / fclk * (np.abs(h1) ** 2 + np.abs(h2) ** 2)


def buffer_loads(net) -> dict:
    """{buffer: (hold phase, Cc units, resting units)}: the capacitors with one plate on each buffer's
    output, in the one phase in which it has any."""
    found = {}
    for name, _, out, _ in net.buffers:
        loaded = []
        for phase in (1, 2):
            group = net.groups(phase)
            cc = rest = 0.0
            for cap, a, b, value in net.caps:
                if (group[a] == group[out]) != (group[b] == group[out]):
                    if cap.startswith("cc_"):
                        cc += value
                    else:
                        rest += value
            if cc or rest:
                loaded.append((phase, cc, rest))
        if len(loaded) != 1:
            raise NoiseError(f"buffer {name} is loaded in {len(loaded)} phases, not one")
        found[name] = loaded[0]
    return found


# ---------------------------------------------------------------- spectra
@dataclass
class Spectrum:
    """A one-sided density (V^2/Hz) on increasing frequencies, read by log-log interpolation and
    taken as zero above the sweep."""
    freq: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        if self.freq.size < 2 or np.any(np.diff(self.freq) <= 0):
            raise NoiseError("spectrum frequencies are not increasing")
        if not (np.all(np.isfinite(self.density)) and np.all(self.density >= 0)):
            raise NoiseError("spectrum has a negative or non-finite density")

    def at(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.freq[0]):
            raise NoiseError(f"{float(np.min(f)):.4g} Hz is below the sweep")
        inside = f <= self.freq[-1]
        logd = np.log(np.maximum(self.density, 1e-300))
        out = np.exp(np.interp(np.log(np.where(inside, f, self.freq[0])), np.log(self.freq), logd))
        return np.where(inside, out, 0.0)

    def aliases(self, f, fclk):
        """sum over k != 0 of the density at |f + k fclk|."""
        _, grid = alias_grid(np.atleast_1d(f), fclk, self.freq[-1])
        return self.at(grid[:, 1:]).sum(axis=1)

    def integral(self):
        return float(np.trapezoid(self.density, self.freq))


@dataclass
class Transfer:
    """A complex transfer on increasing frequencies, read divided by its value at `ref`: magnitude
    log-log and phase linearly in log frequency, zero above the sweep."""
    freq: np.ndarray
    value: np.ndarray
    ref: float

    def __post_init__(self):
        if self.freq.size < 2 or np.any(np.diff(self.freq) <= 0):
            raise NoiseError("transfer frequencies are not increasing")
        if not (np.all(np.isfinite(self.value)) and np.all(self.value != 0)):
            raise NoiseError("transfer has a zero or non-finite value")
        self._logf = np.log(self.freq)
        self._logm = np.log(np.abs(self.value))
        self._phase = np.unwrap(np.angle(self.value))

    def _raw(self, f):
        x = np.log(np.clip(f, self.freq[0], self.freq[-1]))
        return np.exp(np.interp(x, self._logf, self._logm) + 1j * np.interp(x, self._logf, self._phase))

    def at(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.freq[0]):
            raise NoiseError(f"{float(np.min(f)):.4g} Hz is below the sweep")
        scale = self._raw(np.array(self.ref))
        return np.where(f <= self.freq[-1], self._raw(f) / scale, 0.0)


def alias_grid(freqs, fclk, top_hz):
    """k (0 first, then every other integer with an alias up to top_hz) and |f + k fclk| (freqs x k)."""
    kmax = int(top_hz // fclk) + 1
    k = np.concatenate([[0], np.arange(-kmax, 0), np.arange(1, kmax + 1)])
    return k, np.abs(np.asarray(freqs, dtype=float)[:, None] + k[None, :] * fclk)


@dataclass
class Route:
    """One amplifier's noise in one phase: y its sampled density, h its gain to the output and, where
    the capacitors resting on a buffer sample it too, hb that buffer's gain and t its transfer. The
    buffer passes t of the noise, so the part 1 - t that it misses is taken off hb's share."""
    y: Spectrum
    h: np.ndarray
    hb: np.ndarray | None = None
    t: Transfer | None = None

    def gain(self, grid):
        g = np.broadcast_to(self.h[:, None], grid.shape).astype(complex)
        if self.hb is not None:
            g = g - self.hb[:, None] * (1 - self.t.at(grid))
        return g


def amplifier_psd(routes: dict, freqs, fclk):
    """One-sided output density of one amplifier from its Routes by phase. The band itself (k = 0)
    is the same noise in both phases, the phase 2 sample half a clock later; each alias adds in power."""
    _, grid = alias_grid(freqs, fclk, SWEEP_TOP_HZ)
    delay = np.exp(1j * np.pi * freqs / fclk)
    coherent = np.zeros(freqs.size, dtype=complex)
    folded = np.zeros(freqs.size)
    for phase, route in routes.items():
        g, y = route.gain(grid), route.y.at(grid)
        coherent += np.sqrt(y[:, 0]) * g[:, 0] * (1.0 if phase == 1 else delay)
        folded += (y[:, 1:] * np.abs(g[:, 1:]) ** 2).sum(axis=1)
    return np.abs(coherent) ** 2 + folded


def bias_psd(routes, freqs, fclk):
    """One-sided output density of the bias from its (phase, kind, Route) at every amplifier. One set
    of lines feeds them all, so in each phase the amplifiers of one kind (OTAs, buffers) carry its
    noise in phase with each other and add through their complex gains; the two kinds add in
    amplitude (the worse sign). The phases add in amplitude in the band and in power for the aliases,
    as for one amplifier's own noise."""
    _, grid = alias_grid(freqs, fclk, SWEEP_TOP_HZ)
    amplitude = {1: np.zeros(grid.shape), 2: np.zeros(grid.shape)}
    for phase, kind in itertools.product((1, 2), ("ota", "buffer")):
        parts = [np.sqrt(r.y.at(grid)) * r.gain(grid) for p, k, r in routes if (p, k) == (phase, kind)]
        if parts:
            amplitude[phase] += np.abs(sum(parts))
    a1, a2 = amplitude[1], amplitude[2]
    return (a1[:, 0] + a2[:, 0]) ** 2 + (a1[:, 1:] ** 2 + a2[:, 1:] ** 2).sum(axis=1)


# ---------------------------------------------------------------- ngspice files
def read_raw(path) -> dict:
    """An ngspice ASCII raw file as {plotname, variables: {name: array}}; names lose a v( ) wrapper,
    and a complex plot gives complex arrays. NoiseError on a missing, cut or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no file {path}")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    head, k = {}, 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        if ":" in lines[k]:
            key, _, value = lines[k].partition(":")
            head[key.strip()] = value.strip()
        k += 1
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError) as exc:
        raise NoiseError(f"{path}: no variable or point count") from exc
    names = []
    for line in lines[k + 1:k + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    k += 1 + count
    if len(names) != count or k >= len(lines) or not lines[k].startswith("Values:"):
        raise NoiseError(f"{path}: no values section")
    entries = " ".join(lines[k + 1:]).split()
    if len(entries) != points * (count + 1):
        raise NoiseError(f"{path}: {len(entries)} entries, expected {points * (count + 1)}")
    is_complex = "complex" in head.get("Flags", "")
    data = np.empty((points, count), dtype=complex if is_complex else float)
    for p in range(points):
        row = entries[p * (count + 1):(p + 1) * (count + 1)]
        if row[0] != str(p):
            raise NoiseError(f"{path}: point {p} is numbered {row[0]!r}")
        try:
            data[p] = [complex(*map(float, x.split(","))) if is_complex else float(x)
                       for x in row[1:]]
        except (ValueError, TypeError) as exc:
            raise NoiseError(f"{path}: point {p}: not a number ({exc})") from exc
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite value")
    return {"plotname": head.get("Plotname", ""), "variables": dict(zip(names, data.T))}


def read_noise(path):
    """(output density, input-referred density) Spectra of one noise run, in V^2/Hz."""
    raw = read_raw(path)
    if raw["plotname"] != "Noise Spectral Density Curves":
        raise NoiseError(f"{path}: plot {raw['plotname']!r} is no noise spectrum")
    v = raw["variables"]
    try:
        f, on, inp = v["frequency"], v["onoise_spectrum"], v["inoise_spectrum"]
    except KeyError as exc:
        raise NoiseError(f"{path}: no {exc.args[0]}") from exc
    if f[0] > SWEEP_START_HZ * 1.01 or f[-1] < SWEEP_TOP_HZ * 0.99:
        raise NoiseError(f"{path}: sweep {f[0]:.3g} to {f[-1]:.3g} Hz is short")
    if np.any(on <= 0) or np.any(inp <= 0):
        raise NoiseError(f"{path}: a density is zero or negative")
    return Spectrum(f, on ** 2), Spectrum(f, inp ** 2)


def read_transfer(path, ref):
    """A buffer case's Transfer from its input to s (noise_amps' ac_C.raw), read relative to ref Hz."""
    raw = read_raw(path)
    v = raw["variables"]
    case = Path(path).stem[3:]
    try:
        f = np.real(v["frequency"])
        t = (v[f"on_{case}"] - v["agnd"]) / (v[f"in_{case}"] - v["agnd"])
    except KeyError as exc:
        raise NoiseError(f"{path}: no {exc.args[0]}") from exc
    if f[0] > SWEEP_START_HZ * 1.01 or f[-1] < SWEEP_TOP_HZ * 0.99:
        raise NoiseError(f"{path}: sweep {f[0]:.3g} to {f[-1]:.3g} Hz is short")
    return Transfer(f, t, ref)


def scalar(raw, name):
    try:
        value = float(np.real(raw["variables"][name][0]))
    except KeyError as exc:
        raise NoiseError(f"no {name}") from exc
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def bias_resistor_share(raw):
    """R1's share (%) of the noise power on vbn over the band, from noise_parts' bias.raw.
    The drawn bias, as extracted, names R1 by its place and adds two dummies, with both ends on
    vss, which add nothing: every res_high_po in the bias is taken."""
    v = raw["variables"]
    total = scalar(raw, "onoise_total")
    parts = [name for name in v if name.startswith("onoise_total_r.xbias.")
             and name.endswith("_thermal")]
    if not parts:
        raise NoiseError("the bias's .noise shows no thermal part of res_high_po R1")
    r1 = sum(scalar(raw, name) ** 2 for name in parts)
    if not r1 > 0 or not total > 0:
        raise NoiseError("res_high_po R1 makes no noise in .noise")
    return 100 * r1 / total ** 2


# ---------------------------------------------------------------- the bench
def run_ngspice(body: Path, folder: Path, name: str, includes) -> None:
    """Write NAME.sp (title, includes, the body of a deck) in folder and run it; NoiseError on a failure."""
    text = body.read_text().splitlines()
    deck = [text[0]] + [f".include {p}" for p in includes] + text[1:]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    errors = [ln for ln in (folder / f"{name}.log").read_text(errors="replace").splitlines()
              if ln.lower().startswith("error") or "fatal" in ln.lower()]
    if rc != 0 or errors:
        raise NoiseError(f"ngspice {name}.sp exited {rc}: {errors[:1] or 'see the log'}")


def loads_include(net, rsw_ohm, unit_ff, caps=design.UNITS) -> str:
    lines = ["* Written by truldi.noise for this run: noise_amps.sp's loads (fF) and switch resistance."]
    for ld in loads.integrator_loads(caps, unit_ff=unit_ff):
        case = f"{design.NAMES[ld.integrator].lower()}_{ld.phase}"
        lines.append(f".param ck_{case}={ld.feedback_ff:.2f}f cin_{case}={ld.vg_ff:.2f}f "
                     f"cl_{case}={ld.out_ff:.2f}f")
    for name, (phase, cc, rest) in buffer_loads(net).items():
        if BUFFER_PHASE.get(name) != phase:
            raise NoiseError(f"{name} holds in phase {phase}; noise_amps.sp wires it for "
                             f"phase {BUFFER_PHASE.get(name)}")
        lines.append(f".param ccc_{name}={cc * unit_ff:.2f}f crest_{name}={rest * unit_ff:.2f}f")
    lines.append(f".param rsw={rsw_ohm:.2f}")
    return "\n".join(lines) + "\n"


def check_op(raw):
    """Every case's output within OP_WINDOW_V of agnd."""
    v = raw["variables"]
    agnd = scalar(raw, "agnd")
    outs = [n for n in v if n.startswith(("on_", "oq_"))]
    if len(outs) != 2 * (len(OTA_CASES) + len(BUFFER_PHASE)):
        raise NoiseError(f"op.raw holds {len(outs)} case outputs")
    for n in outs:
        if abs(v[n][0] - agnd) > OP_WINDOW_V:
            raise NoiseError(f"{n} sits {v[n][0] - agnd:+.3f} V from agnd at its operating point")


def white_and_corner(inp: Spectrum):
    """The white floor of an input-referred density (its least value from 2 to 100 MHz, V/rtHz) and
    its flicker corner, the lowest frequency at which the density is within twice that floor."""
    keep = (inp.freq >= 2e6) & (inp.freq <= 100e6)
    floor = float(np.min(inp.density[keep]))
    return math.sqrt(floor), float(inp.freq[np.argmax(inp.density <= 2 * floor)])


def sampled(out: Spectrum, inp: Spectrum, fclk):
    """Y = onoise^2 / G0^2, G0 the closed-loop gain at the centre."""
    gain2 = float(out.at(fclk / 10) / inp.at(fclk / 10))
    return Spectrum(out.freq, out.density / gain2), gain2


def estimate(folder: Path, net, ktc_units, unit_ff, temp_k, fclk=design.F_CLK_FAST):
    """Output densities by source from the run's files, {source: (group, psd)}, on the band, and
    for each amplifier case (input density, sampled density, closed-loop gain squared)."""
    freqs = band(fclk)
    centre = fclk / 10
    index = {name: j for j, name in enumerate(net.offsets())}
    h1, h2 = phase_gains(net, freqs, fclk)
    gain = {1: h1, 2: h2}
    psd, report, bias_routes = {}, {}, []

    for name, units in ktc_units.items():
        j = index[name]
        psd[name[4:]] = ("ktc", ktc_psd(h1[j], h2[j], units * unit_ff * 1e-15, temp_k, fclk))

    # each amplifier's cases: the OTA in both phases, a buffer in its hold phase
    cases = {f"ota_{design.NAMES[k]}": {p: f"{design.NAMES[k].lower()}_{p}" for p in (1, 2)}
             for k in (1, 2, 3, 4)}
    cases.update({name: {phase: name} for name, phase in BUFFER_PHASE.items()})
    buffer_on = {f"ota_{design.NAMES[int(inp[2:])]}": name for name, inp, _, _ in net.buffers
                 if name in BUFFER_PHASE}
    transfer = {name: read_transfer(folder / f"ac_{name}.raw", centre) for name in BUFFER_PHASE}

    for name, by_phase in cases.items():
        j = index[name]
        routes, bias = {}, []
        for phase in (1, 2):
            if phase not in by_phase:
                if np.max(np.abs(gain[phase][j])) > 1e-9:
                    raise NoiseError(f"{name} has gain in phase {phase}, which no case simulates")
                continue
            case = by_phase[phase]
            out_q, in_q = read_noise(folder / f"noise_q_{case}.raw")
            out_n, _ = read_noise(folder / f"noise_n_{case}.raw")
            if not np.array_equal(out_q.freq, out_n.freq):
                raise NoiseError(f"{case}: the two copies' sweeps differ")
            y, gain2 = sampled(out_q, in_q, fclk)
            # above about 300 MHz the quiet copies, whose lines are grounded, read up to a few
            # percent more: the lines' own impedance shapes the amplifier there
            excess = out_n.density - out_q.density
            if np.any(excess < -BIAS_EXCESS * out_q.density):
                raise NoiseError(f"{case}: the quiet copy is noisier than the one on the bias lines")
            via = buffer_on.get(name)
            extra = {}
            if via and BUFFER_PHASE[via] == phase:
                extra = {"hb": gain[phase][index[via]], "t": transfer[via]}
            routes[phase] = Route(y, gain[phase][j], **extra)
            bias.append((phase, "ota" if name.startswith("ota_") else "buffer",
                         Route(Spectrum(out_q.freq, np.maximum(excess, 0.0) / gain2),
                               gain[phase][j], **extra)))
            report[case] = (in_q, y, gain2)
        group = "ota" if name.startswith("ota_") else "buffer"
        psd[name] = (group, amplifier_psd(routes, freqs, fclk))
        bias_routes += bias
    psd["bias"] = ("bias", bias_psd(bias_routes, freqs, fclk))
    return psd, freqs, report


def prefilter_psd(y: Spectrum, h_in, freqs, fclk, top_hz=SWEEP_TOP_HZ):
    """The prefilter's output density on the band and the alias count it took (design review R21).

    The input branch samples ins once a clock, so every band k fclk +- f folds onto f:
    S(f) = |H_in(f)|^2 sum_k Y(|f + k fclk|), over every k with an alias below the sweep's top.
    The terms are taken in order of |k|; `needed` is the least K such that every term past it adds
    under AAF_TERM_SHARE of the sum (the terms of k and -k together)."""
    k, grid = alias_grid(freqs, fclk, top_hz)
    dens = y.at(grid)
    terms = {}
    for j, kk in enumerate(k):
        terms[abs(int(kk))] = terms.get(abs(int(kk)), 0.0) + float(np.trapezoid(dens[:, j], freqs))
    total = sum(terms.values())
    if not total > 1e-30:
        raise NoiseError("the prefilter's sampled noise is zero (under 1e-30 V^2 in the band)")
    needed = max((kk for kk, t in terms.items() if t > AAF_TERM_SHARE * total), default=0)
    return np.abs(h_in) ** 2 * dens.sum(axis=1), needed, terms[0] / total


def write_breakdown(path: Path, psd, freqs, corner):
    total = sum(p for _, p in psd.values())
    power = rms(total, freqs) ** 2
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["corner", "source", "group", "noise_uv", "share_pct"])
        for name, (group, p) in psd.items():
            v = rms(p, freqs)
            out.writerow([corner, name, group, f"{v * 1e6:.3f}", f"{100 * v * v / power:.2f}"])


def bench() -> int:
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "TEMP", "CORNER")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise NoiseError(f"SIGNOFF_{missing[0]} is not set")
    folder = Path(env["DIR"])
    temp_k = float(env["TEMP"]) + 273.15
    fclk = design.F_CLK_FAST
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # switch, MIM unit and the bias alone
    includes = [env["HEADER"], env["NETLIST"]]
    run_ngspice(PARTS_DECK, folder, "noise_parts", includes)
    parts = read_raw(folder / "parts.raw")
    rsw_ohm, unit_ff = scalar(parts, "rsw_ohm"), scalar(parts, "unit_ff")
    if not (10 < rsw_ohm < 1e4 and 10 < unit_ff < 40):
        raise NoiseError(f"switch {rsw_ohm:.4g} Ohm or MIM unit {unit_ff:.4g} fF out of range")
    r1_pct = bias_resistor_share(read_raw(folder / "bias.raw"))
    print(f"noise: tgate {rsw_ohm:.1f} Ohm at agnd, MIM unit {unit_ff:.3f} fF, "
          f"res_high_po R1 {r1_pct:.2f}% of the bias's noise power on vbn in the band")

    # amplifiers in their phase configurations
    plain = design.build_net(design.UNITS, cpar=design.CPAR, cin=design.CIN_BUF)
    (folder / "noise_loads.inc").write_text(loads_include(plain, rsw_ohm, unit_ff))
    run_ngspice(AMPS_DECK, folder, "noise_amps", includes + ["noise_loads.inc"])
    check_op(read_raw(folder / "op.raw"))

    net, ktc_units = noise_net()
    psd, freqs, report = estimate(folder, net, ktc_units, unit_ff, temp_k, fclk)
    centre = fclk / 10

    # the prefilter at ins, folded by the input branch's sampling
    drawn = ".subckt aaf " in Path(env["NETLIST"]).read_text().lower()
    run_ngspice(AAF_DECK, folder, "noise_aaf", includes + ([] if drawn else [str(AAF_LEVEL)]))
    out_aaf, _ = read_noise(folder / "aaf.raw")
    aaf_psd, needed, inband = prefilter_psd(out_aaf, design.response(plain, freqs, fclk), freqs, fclk)
    psd["aaf"] = ("aaf", aaf_psd)
    print(f"noise: aaf (estimate): {math.sqrt(float(out_aaf.at(centre))) * 1e9:.2f} nV/rtHz at ins at "
          f"the centre, aliases summed to {SWEEP_TOP_HZ:.0e} Hz, every band past k = {needed} under "
          f"{100 * AAF_TERM_SHARE:g}% of the sum, the band itself {100 * inband:.1f}% of it")
    for case, (inp, y, gain2) in report.items():
        white, corner = white_and_corner(inp)
        fold = float(y.aliases(np.array([centre]), fclk)[0] / y.at(centre))
        print(f"noise: {case}: input {math.sqrt(float(inp.at(centre))) * 1e9:.2f} nV/rtHz at the "
              f"centre, white {white * 1e9:.2f} nV/rtHz, flicker corner {corner / 1e6:.2f} MHz, "
              f"closed-loop gain {math.sqrt(gain2):.3f}, sampled {math.sqrt(y.integral()) * 1e6:.1f} "
              f"uV rms, fold-over {fold:.1f}")
    for name, (group, p) in sorted(psd.items(), key=lambda item: -rms(item[1][1], freqs)):
        print(f"noise: {group} {name}: {rms(p, freqs) * 1e6:.2f} uV")
    write_breakdown(folder / "breakdown.csv", psd, freqs, env["CORNER"])

    figures = {g: rms(sum(p for grp, p in psd.values() if grp == g), freqs) for g in GROUPS}
    total = rms(sum(p for _, p in psd.values()), freqs)
    values = [*figures.values(), total]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise NoiseError("a noise figure is zero or not finite")
    for g, v in figures.items():
        print(f"noise_{g}_uv = {v * 1e6:.2f}")
    share = 100 * (figures["aaf"] / total) ** 2
    print(f"noise_aaf_share_pct = {share:.3f}")
    if share > AAF_BUDGET_PCT:
        print(f"noise: the prefilter's share {share:.2f}% is over its {AAF_BUDGET_PCT:g}% budget")
    print(f"noise_total_uv = {total * 1e6:.2f}")
    print(f"bias_r1_pct = {r1_pct:.3f}")
    print(f"dr_db = {20 * math.log10(SIGNAL_PEAK_V / math.sqrt(2) / total):.2f}")
    return 0


# ---------------------------------------------------------------- plot
def plot(paths, out):
    """Bars of the rms output noise in the band: by kind at each corner, and by source at the first."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches
    import matplotlib.pyplot as plt

    rows = []
    for path in paths:
        with open(path, newline="") as fh:
            rows += list(csv.DictReader(fh))
    if not rows:
        raise NoiseError("no breakdown rows")
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100,
                                      gridspec_kw={"width_ratios": [1, 1.6]})
    width = 0.8 / len(corners)
    kinds = [*GROUPS, "total"]
    for i, corner in enumerate(corners):
        mine = [r for r in rows if r["corner"] == corner]
        power = {g: sum(float(r["noise_uv"]) ** 2 for r in mine if r["group"] == g) for g in GROUPS}
        power["total"] = sum(power.values())
        left.bar(np.arange(len(kinds)) + i * width, [math.sqrt(power[k]) for k in kinds], width,
                 label=corner)
    left.set_xticks(np.arange(len(kinds)) + width * (len(corners) - 1) / 2)
    left.set_xticklabels(["kT/C", "OTAs", "buffers", "bias", "total"], fontsize=8)
    left.set_ylabel("rms output noise in 30 kHz (uV)", fontsize=8)
    left.legend(fontsize=7)
    first = sorted((r for r in rows if r["corner"] == corners[0]), key=lambda r: -float(r["noise_uv"]))
    colour = dict(zip(GROUPS, ("tab:gray", "tab:purple", "tab:olive", "tab:brown")))
    right.bar(range(len(first)), [float(r["noise_uv"]) for r in first],
              color=[colour[r["group"]] for r in first])
    right.set_xticks(range(len(first)))
    right.set_xticklabels([r["source"] for r in first], rotation=60, ha="right", fontsize=7)
    right.legend(handles=[matplotlib.patches.Patch(color=colour[g], label=label) for g, label in
                          zip(GROUPS, ("kT/C", "OTA", "buffer", "bias"))], fontsize=7)
    right.set_title(f"by source at {corners[0]}", fontsize=8)
    from truldi.curves import wrap_title
    fig.suptitle(wrap_title("Truldi output noise, fast mode: estimate from .noise plus sampled kT/C "
                            "(schematic leaves, charge model)", fig, 9), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", nargs="+", metavar="CSV")
    parser.add_argument("--out", default="doc/noise_breakdown.png")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            plot(args.plot, args.out)
            return 0
        return bench()
    except (NoiseError, OSError) as exc:
        print(f"noise: {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
