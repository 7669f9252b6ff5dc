"""The prefilter's parts at a corner, and the model's prefilter built from them.

A run measures, at the corner (benches/aaf_parts.inc, in the aaf_alias deck after its tones or in
benches/aaf_parts.sp for the model's own benches): one res_high_po segment of each section's drawn
length at DC, one cap_mim_m3_1 unit, and one aaf_amp follower with no load at the first image
fclk - fc of each mode, its gain K = out / in and its output impedance Z = out / i (current into
out, input at agnd), and its input admittance Y. It prints

    aaf_parts segment_a_ohm R segment_b_ohm R unit_ff C
    aaf_follower rng M f_hz F k Kre Kim z Zre Zim y Yre Yim        (one line for each mode)

Follower (`follower_figures`). The amplifier is taken as an op-amp of gain A = wt / s + a0 and
open-loop output impedance Zol = rout + 1 / (s cout), so that the follower's

    K = A / (1 + A),   Z = Zol / (1 + A),   s K / (1 - K) = wt + a0 s,   Z / (1 - K) = Zol

and one frequency gives all four: ft = Re(s K / (1 - K)) / 2 pi, fz = ft / a0 with
a0 = Im(s K / (1 - K)) / w, rout = Re(Z / (1 - K)), cout = -1 / (w Im(Z / (1 - K))). Its input
capacitance is Im(Y) / w. A scratch run from 1 to 20 MHz (not kept) held ft within 2% and rout
within 4% of their values at fclk - fc at every locked corner.

Prefilter (`prefilter`): R1 = R2 = four segments, C1 and C2 the drawn units of truldi.aaf.DRAWN
at the unit's value, and the drawn block's wiring from its extraction (benches/aaf_wires.inc,
truldi.aafwires), reduced onto the model's elements (`wiring`): for section s with the nets mid,
inp, s1, s2 and its output out (a, ins), W(x, y) the branch between two nets,

    c1w = W(mid, out) + W(mid, s1)    beside C1 (s1 follows out through the copy in the fast mode)
    c1sw = W(s1, out)                 beside the copy of C1
    c2sw = W(inp, s2)                 beside the copy of C2
    cbr = W(mid, inp)                 across R2
    cmid, cin, cs1, cs2, cload        every other branch of mid, inp, s1, s2 and out, to agnd

so a branch between two nets that the model does not join (one section's net and the other's, an
amplifier's input and output, `in` and a net) sits on agnd at both ends. On b's output the hold
capacitor and the sampled capacitor are added (as in phase 1, when the sample is taken). Left out:
the resistors' own capacitance, the couplings between the resistors' inner nets and the range
switches' capacitance (doc/model.md, "On the drawn prefilter", gives each one's weight).
"""
from __future__ import annotations

import math
import subprocess
from pathlib import Path

from truldi import aaf, aafwires, model

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "aaf_parts.inc"
BODY = ROOT / "benches" / "aaf_parts.sp"
MODES = (0, 1)
SEGMENT_RANGE_OHM = (5e3, 60e3)
UNIT_RANGE_FF = (10.0, 40.0)
FT_RANGE_HZ = (1e6, 300e6)
ROUT_RANGE_OHM = (100.0, 30e3)
COUT_RANGE_F = (1e-12, 10e-9)
CIN_RANGE_F = (0.0, 200e-15)
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")


class PartsError(Exception):
    """No parts figures."""


def first_image(rng: int) -> float:
    fclk = aaf.F_CLK_FAST / (1 + rng)
    return fclk - aaf.FC_RATIO * fclk


def _numbers(words, names, line):
    """{name: float} of a line "key n1 v1 n2 v2 ..." whose names are `names`, in order."""
    if len(words) != 1 + 2 * len(names) or tuple(words[1::2]) != names:
        raise PartsError(f"garbled line: {line.strip()}")
    try:
        values = [float(x) for x in words[2::2]]
    except ValueError:
        raise PartsError(f"garbled line: {line.strip()}") from None
    if not all(math.isfinite(v) for v in values):
        raise PartsError(f"garbled line: {line.strip()}")
    return dict(zip(names, values))


def parse_parts(text: str) -> dict:
    """{"segment_ohm": {a, b}, "unit_f": C, "follower": {rng: (f, K, Z, Y)}} from a run's printout.
    PartsError for a failed run, a missing, repeated or garbled line, or a figure out of range."""
    parts, followers = [], {}
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "aaf_parts:":
            raise PartsError(line.strip())
        if w[0] == "aaf_parts":
            parts.append(_numbers(w, ("segment_a_ohm", "segment_b_ohm", "unit_ff"), line))
        elif w[0] == "aaf_follower":
            if len(w) != 14 or w[1] != "rng" or w[3] != "f_hz" or w[5] != "k" or w[8] != "z" \
                    or w[11] != "y":
                raise PartsError(f"garbled line: {line.strip()}")
            try:
                rng, f, *v = (float(x) for x in (w[2], w[4], w[6], w[7], w[9], w[10], w[12], w[13]))
            except ValueError:
                raise PartsError(f"garbled line: {line.strip()}") from None
            if rng not in MODES or not all(math.isfinite(x) for x in (f, *v)):
                raise PartsError(f"garbled line: {line.strip()}")
            rng = int(rng)
            if rng in followers:
                raise PartsError(f"two aaf_follower lines of mode {rng}")
            if abs(f / first_image(rng) - 1) > 1e-4:
                raise PartsError(f"the follower of mode {rng} at {f:.6g} Hz, not at fclk - fc")
            followers[rng] = (f, complex(v[0], v[1]), complex(v[2], v[3]), complex(v[4], v[5]))
    if len(parts) != 1:
        raise PartsError(f"the run printed {len(parts)} aaf_parts lines")
    missing = [m for m in MODES if m not in followers]
    if missing:
        raise PartsError(f"no aaf_follower line of mode {missing[0]}")
    p = parts[0]
    for name in ("segment_a_ohm", "segment_b_ohm"):
        if not SEGMENT_RANGE_OHM[0] <= p[name] <= SEGMENT_RANGE_OHM[1]:
            raise PartsError(f"{name} = {p[name]:g} outside {SEGMENT_RANGE_OHM}")
    if not UNIT_RANGE_FF[0] <= p["unit_ff"] <= UNIT_RANGE_FF[1]:
        raise PartsError(f"unit_ff = {p['unit_ff']:g} outside {UNIT_RANGE_FF}")
    return {"segment_ohm": {"a": p["segment_a_ohm"], "b": p["segment_b_ohm"]},
            "unit_f": p["unit_ff"] * 1e-15, "follower": followers}


def follower_figures(f, k, z, y) -> dict:
    """{ft, fz, rout, cout, cin} (Hz, Hz, Ohm, F, F) of the follower's K, Z and Y at f (Hz)."""
    w = 2 * math.pi * f
    s = 1j * w
    if not abs(1 - k) > 0:
        raise PartsError("the follower's gain is exactly 1")
    loop = s * k / (1 - k)
    zol = z / (1 - k)
    ft = loop.real / (2 * math.pi)
    a0 = loop.imag / w
    figures = {"ft": ft, "fz": ft / a0 if a0 > 0 else math.inf, "rout": zol.real,
               "cout": -1 / (w * zol.imag) if zol.imag < 0 else math.inf, "cin": y.imag / w}
    for name, (lo, hi) in (("ft", FT_RANGE_HZ), ("rout", ROUT_RANGE_OHM), ("cout", COUT_RANGE_F),
                           ("cin", CIN_RANGE_F)):
        if not lo <= figures[name] <= hi:
            raise PartsError(f"the follower's {name} = {figures[name]:.4g} outside {lo:g} to {hi:g}")
    if not ft < figures["fz"] < 100 * ft:
        raise PartsError(f"the follower's zero {figures['fz']:.4g} Hz is not above its "
                         f"ft {ft:.4g} Hz")
    return figures


def wiring(wires: dict, unit_f: float) -> tuple:
    """({section: (cin, cload, cs1, cs2)}, {section: (cmid, cbr, c1w, c1sw, c2sw)}) in F from the
    wiring branches {(net1, net2): fF} (truldi.aafwires.read_include), as above."""
    def w(x, y):
        return wires.get((x, y), wires.get((y, x), 0.0)) * 1e-15

    def rest(net, *joined):
        return sum(v for (x, y), v in wires.items()
                   if net in (x, y) and not ({x, y} - {net}) <= set(joined)) * 1e-15

    loads, wire = {}, {}
    for k in aaf.SECTIONS:
        mid, inp, s1, s2 = (f"x{k}_{n}" for n in aafwires.SECTION_NETS)
        out = aafwires.OUTPUTS[k]
        missing = [n for n in (mid, inp, s1, s2, out) if not any(n in key for key in wires)]
        if missing:
            raise PartsError(f"no wiring on {', '.join(missing)}")
        wire[k] = (rest(mid, out, s1, inp), w(mid, inp), w(mid, out) + w(mid, s1), w(s1, out),
                   w(inp, s2))
        cload = rest(out, mid, s1)
        if k == aaf.SECTIONS[-1]:
            cload += (aaf.HOLD_UNITS + aaf.SAMPLED_UNITS) * unit_f
        loads[k] = (rest(inp, mid, s2), cload, rest(s1, out, mid), rest(s2, inp))
    return loads, wire


def prefilter(parts: dict, r_source: float = aaf.R_SOURCE, wires: dict | None = None) -> model.Prefilter:
    """The model's prefilter at the corner of `parts` (parse_parts), both modes, with the drawn
    wiring `wires` (default: benches/aaf_wires.inc)."""
    unit = parts["unit_f"]
    values = {}
    for k in aaf.SECTIONS:
        r = aaf.SEGMENTS * parts["segment_ohm"][k]
        values[k] = (r, r, aaf.DRAWN[k]["c1_units"] * unit, aaf.DRAWN[k]["c2_units"] * unit)
    try:
        loads, wire = wiring(aafwires.read_include() if wires is None else wires, unit)
    except aafwires.WireError as exc:
        raise PartsError(str(exc)) from None
    amps = {m: follower_figures(*parts["follower"][m]) for m in MODES}
    return model.Prefilter(values=values, loads=loads, wires=wire, r_source=r_source,
                           ft_fast=amps[0]["ft"], ft_slow=amps[1]["ft"],
                           fz_fast=amps[0]["fz"], fz_slow=amps[1]["fz"],
                           rout_fast=amps[0]["rout"], rout_slow=amps[1]["rout"],
                           cout_fast=amps[0]["cout"], cout_slow=amps[1]["cout"],
                           cin_fast=amps[0]["cin"], cin_slow=amps[1]["cin"])


def describe(pre: model.Prefilter) -> list:
    """Lines that give the prefilter's elements and amplifiers, for a log."""
    out = [f"aaf: section {k}: R {pre.values[k][0] / 1e3:.3f} kOhm, C1 {pre.values[k][2] * 1e12:.4f} pF, "
           f"C2 {pre.values[k][3] * 1e12:.4f} pF" for k in aaf.SECTIONS]
    for m, name in ((0, "fast"), (1, "slow")):
        ft, fz, rout, cout, cin = pre.amplifier(m)
        out.append(f"aaf: follower {name}: ft {ft / 1e6:.3f} MHz, zero {fz / 1e6:.2f} MHz, "
                   f"rout {rout:.1f} Ohm, cout {cout * 1e12:.2f} pF, cin {cin * 1e15:.2f} fF")
    return out


def write_deck(folder, header, netlist, corner="corner") -> Path:
    """aaf_parts.sp in `folder`: the corner's header and netlist, the circuit, the body."""
    lines = [f"* aaf_parts at {corner}: the prefilter's segments, unit and follower",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {CIRCUIT}", f".include {BODY}", ".end"]
    path = Path(folder) / "aaf_parts.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_parts(folder, header, netlist, corner="corner", timeout=120) -> dict:
    """parse_parts of one ngspice run at the corner of `header`, in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = write_deck(folder, header, netlist, corner)
    try:
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError:
        raise PartsError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise PartsError(f"ngspice ran over {timeout} s") from None
    (folder / "aaf_parts.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise PartsError(f"the parts run failed, ngspice exit {p.returncode}: "
                         f"{(p.stdout + p.stderr).strip()[-300:]}")
    return parse_parts(p.stdout)
