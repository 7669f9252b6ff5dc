"""Truldi design: prototype, leapfrog of LDI integrators, capacitor counts and the charge model.

Signal path (architecture, "Signal path"; reference "Monolithic IF filter in SC technique",
section 2.1 and Table I, Fig. 7c for the bilinear terminations):

* doubly terminated second-order 0.1 dB Chebyshev lowpass, series L then shunt C (RS = 1);
* lowpass to bandpass at fclk/10, prewarped through the LDI map s <-> fclk (z^1/2 - z^-1/2),
  i.e. Omega = 2 fclk sin(pi f / fclk); the edges handed to the prototype are then trimmed so that
  the exact charge model has its -3 dB edges at the nominal frequencies;
* each termination pre-distorted for its bilinear form (below), so that the charge model ripples by
  0.11 dB rather than 0.19 dB (doc/ripple.md);
* four integrators, each an OTA with integrating capacitor Ck:
    I1 = L1 current (out i1), I2 = C1 voltage, I3 = C2 voltage (out v2 = filter output),
    I4 = L2 current; I1 and I4 transfer in phase 2, I2 and I3 in phase 1;
* a bilinear termination -(G/2)(v[n] + v[n-1]) is an inverting own-output branch G on an
  integrating capacitor reduced by G/2: the same charge equation, and stray-insensitive. In the LDI
  frame it acts as G cos(pi f / fclk), 4.9% short at fclk/10, which raises the ripple; each
  termination is therefore given G / cos(pi / 10), exact at the centre. What is left is the cosine's
  slope across the band, a tilt of 0.02 dB between the peaks;
* the state of I4 is negated, so that both resonators have the same form: the L integrator takes
  the C integrator's output through an inverting branch, the C integrator takes the L integrator's
  output through a non-inverting one.

Finite-gain compensation (reference, section 3.2; architecture, "Finite-gain compensation"): in each
resonator one unity-gain buffer sits on the virtual ground of the L integrator and another on that of
the C integrator, each wired for good. Every input capacitor of an integrator rests on its buffer's
output while that integrator holds, so it arrives at the transfer already at the virtual-ground
voltage: charge transfer is complete (no phase error, eq. 19b). Cc charges to the L integrator's
virtual-ground voltage in phase 1 (top plate on the L buffer, bottom plate on agnd) and in phase 2 its
top plate joins the C integrator's virtual ground while its bottom plate goes to the C buffer (now at
that same virtual ground): the charge Cc x_L enters the C integrator during its hold phase, which is
the moment the L integrator reads it, and cancels the loop's amplitude error.

An earlier wiring shared one buffer between both virtual grounds through two input switches. Its
switched input node moved charge between the virtual grounds every half clock, a loss that Cc could
not cancel (design review R13), and with one C-integrator OTA saturated it had a growing mode
(R14). With a buffer wired to each virtual ground, the buffer's gate is one more parasitic of that
node (cin) and no set of saturated OTAs leaves a pole outside the unit circle (tests/test_design.py).
The residual error falls as 1/A: f0 within 0.1% and Q within 1% from A = 200 (doc/failures.md).

Every figure here comes from the exact charge equations of truldi.scnet. The rounding search ranks
its candidates with the same equations written in the LDI frame (ldi_magnitudes).
"""
from __future__ import annotations

import itertools
import math
import warnings
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from truldi import parasitics
from truldi.figures import MIN_DIP_DB, figures_of, passband_ripple
from truldi.scnet import SCNet

F_CLK_FAST = 4.65e6
F_CLK_SLOW = 2.325e6
BW_RATIO = 155.0          # nominal -3 dB bandwidth = fclk / 155 (30 kHz at 4.65 MHz)
RIPPLE_DB = 0.1
RIPPLE_BUDGET_DB = 0.1     # the charge model's ripple within 0.1 dB of the prototype's
SWING = 1.5               # internal peak over output at the centre: agnd +-0.3 V for 200 mV peak
UNIT_FF = 19.85           # cap_mim_m3_1, 3 x 3 um drawn: 2 fF/um^2 x (3.15 um)^2 (kit model)
MIN_UNITS = 3             # smallest capacitor (design review R2)
OTA_CIN_FF = 168.0        # integrator OTA's gate on its virtual ground: 165 to 171 fF (model_blocks, tt)
CIN_BUF = 0.021           # buffer gate on its virtual ground over Ck (51 to 56 fF, buffer_loop cin_ff)

PHASE = {1: 2, 2: 1, 3: 1, 4: 2}          # phase in which each integrator transfers
RESONATORS = {"in": (1, 2), "out": (4, 3)}  # (L integrator, C integrator)
FLIP = (4,)                               # negated state variables
# sign of each branch (dest, src) in the analog equations with RS = 1:
#   L1 s i1 = vs - i1 - vc1 - v2 ; C1 s vc1 = i1 ; C2 s v2 = i1 - il2 - v2/RL ; L2 s il2 = v2
SIGNS = {(1, "in"): +1, (1, 2): -1, (1, 3): -1, (1, 1): -1,
         (2, 1): +1,
         (3, 1): +1, (3, 4): -1, (3, 3): -1,
         (4, 3): +1}
NAMES = {1: "L1", 2: "C1", 3: "C2", 4: "L2"}


def branch_sign(d, s):
    sign = SIGNS[(d, s)]
    if s != "in" and s != d and ((d in FLIP) != (s in FLIP)):
        sign = -sign
    return sign


# ---------------------------------------------------------------- prototype
def chebyshev_g(n: int = 2, ripple_db: float = RIPPLE_DB):
    """g-values of the doubly terminated Chebyshev lowpass (the classical recursion).
    Returns [g1..gn] and the load g(n+1) = RL/RS, with RS = 1."""
    beta = math.log(1.0 / math.tanh(ripple_db / 17.37))
    gam = math.sinh(beta / (2 * n))
    a = [math.sin((2 * k - 1) * math.pi / (2 * n)) for k in range(1, n + 1)]
    b = [gam ** 2 + math.sin(k * math.pi / n) ** 2 for k in range(1, n + 1)]
    g = [2 * a[0] / gam]
    for k in range(2, n + 1):
        g.append(4 * a[k - 2] * a[k - 1] / (b[k - 2] * g[-1]))
    gl = 1.0 if n % 2 else 1.0 / math.tanh(beta / 4) ** 2
    return g, gl


def prototype_response(w, g=None, gl=None):
    """V2/Vs of the lowpass ladder: Vs - RS(=1) - series L=g1 - shunt C=g2 || RL=gl."""
    if g is None:
        g, gl = chebyshev_g()
    s = 1j * np.asarray(w, dtype=float)
    zl = 1.0 / (s * g[1] + 1.0 / gl)
    return zl / (1.0 + s * g[0] + zl)


def band_ratio(g=None, gl=None):
    """-3 dB band over ripple band of the lowpass prototype (about 1.943)."""
    h0 = np.max(np.abs(prototype_response(np.linspace(0, 1, 2001), g, gl)))
    f = lambda w: abs(prototype_response([w], g, gl)[0]) - h0 / math.sqrt(2)  # noqa: E731
    return optimize.brentq(f, 1.0, 5.0)


def nominal_edges(fclk):
    f0, bw = fclk / 10, fclk / BW_RATIO
    fl = -bw / 2 + math.sqrt(bw * bw / 4 + f0 * f0)
    return fl, fl + bw


def bandpass_elements(fclk, f_edges):
    """Prewarped bandpass elements (RS = 1): L1, C1 (series), C2, L2 (shunt), RL, and the loaded Q."""
    g, gl = chebyshev_g()
    om = [2 * fclk * math.sin(math.pi * f / fclk) for f in f_edges]
    w0 = math.sqrt(om[0] * om[1])
    br = (om[1] - om[0]) / band_ratio(g, gl)
    L1, C1 = g[0] / br, br / (g[0] * w0 * w0)
    C2, L2 = g[1] / br, br / (g[1] * w0 * w0)
    return dict(L1=L1, C1=C1, C2=C2, L2=L2, RL=gl, w0=w0, q_loaded=w0 * L1)


# ---------------------------------------------------------------- capacitors
@dataclass
class Caps:
    """Capacitors of the filter, in any unit: ck[k] the integrating capacitor of integrator k
    (physical, after the bilinear reduction), branch[(dest, src)] each input capacitor (src 'in'
    is the filter input, src == dest a termination), cc[res] each compensation capacitor."""
    ck: dict
    branch: dict
    cc: dict = field(default_factory=dict)

    def ratios(self):
        """Every capacitor over the integrating capacitor of the integrator it belongs to."""
        r = {f"ck{k}": 1.0 for k in self.ck}
        for (d, s), v in self.branch.items():
            r[f"c{d}_{s}"] = v / self.ck[d]
        for res, v in self.cc.items():
            r[f"cc_{res}"] = v / self.ck[RESONATORS[res][1]]
        return r


def bilinear_correction(on=True):
    """Factor on each termination that undoes the bilinear form's cos(pi f / fclk) at fclk/10."""
    return 1.0 / math.cos(math.pi / 10) if on else 1.0


def _caps_from(X, alpha, gl, term=1.0):
    coef = {(1, "in"): 1.0, (1, 2): 1.0, (1, 3): 1.0, (1, 1): term, (2, 1): 1.0,
            (3, 1): 1.0, (3, 4): 1.0, (3, 3): term / gl, (4, 3): 1.0}
    br = {}
    for (d, s), c in coef.items():
        br[(d, s)] = c * alpha[d] / (alpha[s] * X[d])
    ck = {k: 1.0 - br.get((k, k), 0.0) / 2 for k in (1, 2, 3, 4)}
    return Caps(ck, br)


def ideal_design(fclk=F_CLK_FAST, f_edges=None, swing=SWING, cc=None, corrected=True):
    """Capacitor ratios from the prewarped prototype, scaled so that the output has 0 dB at the
    centre and each internal integrator output peaks at `swing` times the output at the centre.
    corrected: the terminations pre-distorted for their bilinear form (bilinear_correction)."""
    f_edges = f_edges or nominal_edges(fclk)
    term = bilinear_correction(corrected)
    e = bandpass_elements(fclk, f_edges)
    X = {1: e["L1"] * fclk, 2: e["C1"] * fclk, 3: e["C2"] * fclk, 4: e["L2"] * fclk}
    alpha = {1: 1.0, 2: 1.0, 3: 1.0, 4: 1.0, "in": 1.0}
    fc = math.sqrt(f_edges[0] * f_edges[1])
    bw = f_edges[1] - f_edges[0]
    grid = np.linspace(fc - 4 * bw, fc + 4 * bw, 801)
    for _ in range(4):
        caps = _caps_from(X, alpha, e["RL"], term)
        net = build_net(caps, comp=False)
        hc = abs(response(net, [fc], fclk)[0])
        alpha["in"] *= hc
        for k in (1, 2, 4):
            hk = np.abs(response(net, grid, fclk, node=f"out{k}")).max()
            alpha[k] *= swing * hc / hk
    caps = _caps_from(X, alpha, e["RL"], term)
    caps.cc = dict(cc) if cc else {"in": 1.9, "out": 1.36}
    return caps


# ---------------------------------------------------------------- the charge model
def share(cpar, k):
    """Integrator k's virtual-ground parasitic (share of Ck) from one figure or a table."""
    return cpar[k] if isinstance(cpar, dict) else cpar


def build_net(caps: Caps, gain=None, comp=True, buf_gain=1.0, cpar=0.0, cin=CIN_BUF, short_cc=()):
    """The filter as an SCNet. gain: dict of OTA gains by integrator (default 1e7, near ideal).
    comp: the finite-gain compensation present (buffers, resting on the buffer, Cc).
    cpar: parasitic of each virtual ground to agnd, as a share of its Ck: one figure, or one for
    each integrator (CPAR)."""
    gain = gain or {}
    n = SCNet()
    n.source("in", 0)
    for k in (1, 2, 3, 4):
        vg, out = f"vg{k}", f"out{k}"
        n.cap(f"ck{k}", vg, out, caps.ck[k])
        n.amp(f"ota_{NAMES[k]}", "agnd", vg, out, gain.get(k, 1e7))
        if share(cpar, k):
            n.cap(f"cp{k}", vg, "agnd", share(cpar, k) * caps.ck[k])
    rest = {}
    if comp:
        for res, (kl, kc) in RESONATORS.items():
            # one buffer on each virtual ground, wired for good: its gate is part of that node
            bl, bc = f"bufl_{res}", f"bufc_{res}"
            for k, bo in ((kl, bl), (kc, bc)):
                n.buffer(bo, f"vg{k}", bo, buf_gain)
                n.cap(f"cin_{bo}", f"vg{k}", "agnd", cin * caps.ck[k])
                rest[k] = bo
            t, b = f"cct_{res}", f"ccb_{res}"
            n.cap(f"cc_{res}", t, b, caps.cc[res])
            # phase in which the L integrator holds: Cc samples its virtual ground
            ph = 3 - PHASE[kl]
            n.switch(t, bl, ph)
            n.switch(b, "agnd", ph)
            # the other phase (the C integrator holds): the charge goes into its virtual ground
            n.switch(t, f"vg{kc}", 3 - ph)
            n.switch(b, bc, 3 - ph)
    for (d, s), c in caps.branch.items():
        sign = branch_sign(d, s)
        src = "in" if s == "in" else f"out{s}"
        t, b = f"t{d}_{s}", f"b{d}_{s}"
        n.cap(f"c{d}_{s}", t, b, c)
        pt = PHASE[d]
        po = 3 - pt
        n.switch(t, f"vg{d}", pt)
        n.switch(t, rest.get(d, "agnd"), po)
        if sign < 0:       # inverting: bottom plate on the source while the top meets the virtual ground
            n.switch(b, src, pt)
            n.switch(b, "agnd", po)
        else:              # non-inverting: bottom plate samples the source in the other phase
            n.switch(b, src, po)
            n.switch(b, "agnd", pt)
    return n


def response(net, freqs, fclk, node="out3"):
    """Response from the input (held over the clock) to node `out{k}` at the end of its transfer."""
    return net.response(node, freqs, fclk, phase=PHASE[int(node[-1])])


def filter_figures(caps, fclk=F_CLK_FAST, **kw):
    """The specification's figures of the charge model (truldi.figures definitions)."""
    net = build_net(caps, **kw)
    f0 = fclk / 10
    grid = np.linspace(f0 - 160e3 * fclk / F_CLK_FAST, f0 + 160e3 * fclk / F_CLK_FAST, 1601)
    return figures_of(lambda f: np.abs(response(net, f, fclk)), fclk, grid)


def filter_ripple(caps, fclk=F_CLK_FAST, **kw):
    """Passband ripple of the charge model (truldi.figures.passband_ripple), on filter_figures' grid."""
    net = build_net(caps, **kw)
    f0 = fclk / 10
    grid = np.linspace(f0 - 160e3 * fclk / F_CLK_FAST, f0 + 160e3 * fclk / F_CLK_FAST, 1601)
    return passband_ripple(lambda f: np.abs(response(net, f, fclk)), fclk, grid)


# ---------------------------------------------------------------- the LDI equations, many sets at once
BRANCHES = ((1, "in"), (1, 2), (1, 3), (1, 1), (2, 1), (3, 1), (3, 4), (3, 3), (4, 3))


def count_rows(caps_list):
    """Capacitor sets as rows: Ck1 to Ck4, then the branches in the order of BRANCHES."""
    return np.array([[c.ck[k] for k in (1, 2, 3, 4)] + [c.branch[b] for b in BRANCHES]
                     for c in caps_list], dtype=float)


def ldi_magnitudes(rows, freqs, fclk=F_CLK_FAST, termination="bilinear"):
    """|out_k / in| (shape: sets, frequencies, integrators) from the leapfrog's charge equations
    written in the LDI frame, (z^1/2 - z^-1/2) Ck v_k = sum of branches, with each termination as
    G (z^1/2 + z^-1/2) / 2 (termination "bilinear"). With ideal amplifiers and no compensation this is
    the charge model (tests/test_design.py), solved for many sets in one call, for the rounding search.
    termination "ideal" puts G alone in its place, which no switched-capacitor branch realises: the
    filter is then the prototype read at Omega = 2 fclk sin(pi f / fclk)."""
    if termination not in ("bilinear", "ideal"):
        raise ValueError(f"termination {termination!r}: bilinear or ideal")
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    zh = np.exp(1j * np.pi * np.asarray(freqs, dtype=float) / fclk)
    lossless = zh - 1 / zh
    term = (zh + 1 / zh) / 2 if termination == "bilinear" else np.ones_like(zh)
    br = {b: rows[:, 4 + i] for i, b in enumerate(BRANCHES)}
    ck = rows[:, :4].copy()
    for k in (1, 3):
        ck[:, k - 1] += br[(k, k)] / 2
    a = np.zeros((rows.shape[0], zh.size, 4, 4), dtype=complex)
    b = np.zeros((rows.shape[0], zh.size, 4, 1), dtype=complex)
    for k in range(4):
        a[:, :, k, k] = lossless
    for (d, s) in BRANCHES:
        g = (branch_sign(d, s) * br[(d, s)] / ck[:, d - 1])[:, None]
        if s == "in":
            b[:, :, d - 1, 0] += g
        elif s == d:
            a[:, :, d - 1, d - 1] -= g * term
        else:
            a[:, :, d - 1, s - 1] -= g
    return np.abs(np.linalg.solve(a, b)[..., 0])


def grid_figures(rows, fclk=F_CLK_FAST):
    """The rounding search's figures of many sets at once from ldi_magnitudes on fixed grids: centre
    and bandwidth errors (%), gain at the centre (dB), ripple (dB, nan without two peaks) and each
    integrator's peak over the output at the centre (the swing, as ideal_design sets it). The -3 dB
    edges and the gain are interpolated linearly in dB on a 100 Hz grid (at 4.65 MHz), the peaks and
    the valley read on it (as passband_ripple, unrefined); filter_figures and filter_ripple refine them."""
    f0, scale = fclk / 10, fclk / F_CLK_FAST
    f = f0 + scale * np.linspace(-24e3, 24e3, 481)
    db = 20 * np.log10(ldi_magnitudes(rows, f, fclk)[:, :, 2])
    n = np.arange(db.shape[0])
    top = np.argmax(db, axis=1)
    level = db[n, top] - 10 * math.log10(2)
    under = db < level[:, None]
    idx = np.arange(f.size)[None, :]
    lo_side, hi_side = under & (idx < top[:, None]), under & (idx > top[:, None])
    ok = lo_side.any(1) & hi_side.any(1)
    i = np.clip(f.size - 1 - np.argmax(lo_side[:, ::-1], axis=1), 0, f.size - 2)
    j = np.clip(np.argmax(hi_side, axis=1), 1, f.size - 1)
    f_lo = f[i] + (level - db[n, i]) / (db[n, i + 1] - db[n, i]) * (f[i + 1] - f[i])
    f_hi = f[j - 1] + (level - db[n, j - 1]) / (db[n, j] - db[n, j - 1]) * (f[j] - f[j - 1])
    fc = np.sqrt(f_lo * f_hi)
    gain = np.array([np.interp(fc[m], f, db[m]) for m in n])
    ripple = np.full(db.shape[0], np.nan)
    tops = (db[:, 1:-1] >= db[:, :-2]) & (db[:, 1:-1] > db[:, 2:])
    for m in n[ok]:
        t = np.nonzero(tops[m])[0] + 1
        t = t[(t > i[m]) & (t < j[m])]
        if t.size >= 2 and db[m, t].min() - db[m, t[0]:t[-1] + 1].min() >= MIN_DIP_DB:
            ripple[m] = db[m, t].max() - db[m, t[0]:t[-1] + 1].min()
    wide = f0 + scale * np.linspace(-120e3, 120e3, 241)
    nodes = ldi_magnitudes(rows, wide, fclk)
    swing = nodes.max(axis=1) / nodes[:, 120, 2][:, None]
    nan = np.where(ok, 0.0, np.nan)
    return {"fc_err_pct": 100 * (fc / f0 - 1) + nan,
            "bw_err_pct": 100 * ((f_hi - f_lo) / (fclk / BW_RATIO) - 1) + nan,
            "gain_db": gain + nan, "ripple_db": ripple, "swing": swing}


# ---------------------------------------------------------------- resonators alone
def resonator_caps(caps, res):
    kl, kc = RESONATORS[res]
    ks = (kl, kc)
    return Caps(dict(caps.ck), {b: v for b, v in caps.branch.items() if b[0] in ks and b[1] in ks},
                {res: caps.cc[res]})


def resonator_pole(caps, res, gain=None, comp=True, **kw):
    """f0 (in units of fclk/10) and Q of one resonator with its termination, from its poles."""
    rc = resonator_caps(caps, res)
    net = build_net(rc, gain=gain, comp=False, **kw) if not comp else _res_net(rc, res, gain, **kw)
    p = net.poles()
    p = p[np.imag(p) > 1e-9]
    if p.size == 0:
        raise ValueError("no complex pole pair")
    p = p[np.argmax(np.abs(p))]
    th = float(np.angle(p))
    return th / (2 * np.pi) * 10, th / (-2 * math.log(abs(p))), float(abs(p))


def _res_net(rc, res, gain, **kw):
    # build_net with only this resonator's compensation
    other = [r for r in RESONATORS if r != res]
    full = Caps(rc.ck, rc.branch, {res: rc.cc[res], **{r: 1e-12 for r in other}})
    return build_net(full, gain=gain, comp=True, **kw)


def resonator_errors(caps, res, A, comp=True, **kw):
    """Relative errors (%) of one resonator's f0 and Q at OTA gain A, against A near infinity."""
    kl, kc = RESONATORS[res]
    f_i, q_i, _ = resonator_pole(caps, res, comp=comp, **kw)
    f_a, q_a, _ = resonator_pole(caps, res, gain={kl: A, kc: A}, comp=comp, **kw)
    return 100 * (f_a / f_i - 1), 100 * (q_a / q_i - 1)


def compensation_score(caps, res, gains=(100, 300, 1000, 10000), **kw):
    """Largest f0 error over 0.1% and Q error over 1% for A in `gains` (<= 1 meets both)."""
    e = np.array([resonator_errors(caps, res, A, **kw) for A in gains])
    return max(np.max(np.abs(e[:, 0])) / 0.1, np.max(np.abs(e[:, 1])) / 1.0)


# ---------------------------------------------------------------- trimming and rounding
def trimmed_design(fclk=F_CLK_FAST, swing=SWING, corrected=True):
    """Ratios whose charge model has its -3 dB edges at the nominal frequencies and 0 dB at the centre."""
    fl, fu = nominal_edges(fclk)

    def err(x):
        caps = ideal_design(fclk, (fl * (1 + x[0]), fu * (1 + x[1])), swing, corrected=corrected)
        f = filter_figures(caps, fclk, comp=False)
        return [f["f_lo_hz"] / fl - 1, f["f_hi_hz"] / fu - 1]

    # The edges land within 1e-12 after a few steps; fsolve's warning that it then stops making
    # progress is expected.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        sol = optimize.fsolve(err, [0.0, 0.0], xtol=1e-12)
    return ideal_design(fclk, (fl * (1 + sol[0]), fu * (1 + sol[1])), swing, corrected=corrected)


def best_cc(caps, res, **kw):
    """Integer Cc (units) that minimises the compensation score of one resonator: a bounded
    search on the continuous value, then the integers around it."""
    def score(u):
        return compensation_score(Caps(caps.ck, caps.branch, {**caps.cc, res: u}), res, **kw)
    c0 = caps.cc[res]
    o = optimize.minimize_scalar(score, bounds=(0.5 * c0, 2.0 * c0), method="bounded",
                                 options={"xatol": 0.2})
    cands = range(max(MIN_UNITS, int(o.x) - 2), int(o.x) + 4)
    return min((score(u), u) for u in cands)[::-1]


def rounding_score(caps, fclk=F_CLK_FAST):
    """Largest rounding error over its budget (design review R2): centre 0.05%, bandwidth 1%,
    gain 0.1 dB, and the ripple within RIPPLE_BUDGET_DB of the prototype's, from the charge model
    with ideal amplifiers."""
    f = filter_figures(caps, fclk, comp=False)
    ripple = filter_ripple(caps, fclk, comp=False)["ripple_db"]
    return max(abs(f["fc_err_pct"]) / 0.05, abs(f["bw_err_pct"]) / 1.0, abs(f["gain_db"]) / 0.1,
               abs(ripple - RIPPLE_DB) / RIPPLE_BUDGET_DB)


def _budget_errors(fig):
    return np.stack([fig["fc_err_pct"] / 0.05, fig["bw_err_pct"] / 1.0, fig["gain_db"] / 0.1,
                     (fig["ripple_db"] - RIPPLE_DB) / RIPPLE_BUDGET_DB], axis=1)


def resonator_totals(rows, cc):
    """Units in each resonator's array for count rows, with Cc given per row as {res: array}."""
    out = {}
    for res, ks in RESONATORS.items():
        own = [i for i, b in enumerate(BRANCHES) if b[0] in ks]
        out[res] = rows[:, [k - 1 for k in ks]].sum(1) + rows[:, [4 + i for i in own]].sum(1) + cc[res]
    return out


def _cc_estimate(rows):
    return {res: np.round(CC_SHARE[res] * rows[:, 4 + BRANCHES.index((kc, kl))])
            for res, (kl, kc) in RESONATORS.items()}


def search_score(rows, fclk=F_CLK_FAST, lo=126, hi=176):
    """The rounding search's score of count rows: the largest of rounding_score's terms (from
    grid_figures), plus a thousandth of their sum of squares to rank ties, plus 10 and more for each
    bound broken: a count under MIN_UNITS, a Ck outside lo to hi, a resonator over its array less
    CC_MARGIN (Cc estimated by CC_SHARE), an integrator's swing outside SWING_BAND."""
    fig = grid_figures(rows, fclk)
    err = _budget_errors(fig)
    score = np.abs(err).max(1) + 1e-3 * (err ** 2).sum(1)
    score = np.where(np.isnan(score), 1e3, score)
    over = sum(np.maximum(0, t - ARRAY_UNITS[res] + CC_MARGIN)
               for res, t in resonator_totals(rows, _cc_estimate(rows)).items())
    swing = fig["swing"][:, [0, 1, 3]]
    broken = (np.maximum(0, MIN_UNITS - rows).sum(1) + np.maximum(0, lo - rows[:, :4]).sum(1)
              + np.maximum(0, rows[:, :4] - hi).sum(1) + over
              + 10 * (np.maximum(0, swing - SWING_BAND[1]) + np.maximum(0, SWING_BAND[0] - swing)).sum(1))
    return score + np.where(broken > 0, 10 + broken, 0.0)


def _end_sets(r, lo, hi, t_tol=0.12, k_tol=0.025):
    """Integrator 1's and 3's own counts (Ck, termination, coupling) whose termination lies within
    t_tol of its ratio and whose loop coupling c13 c31 within k_tol."""
    def side(k, coupling):
        t = r.branch[(k, k)] / (r.ck[k] + r.branch[(k, k)] / 2)
        c = r.branch[coupling] / (r.ck[k] + r.branch[(k, k)] / 2)
        sets = []
        for ck in range(lo, hi + 1):
            for ct in range(MIN_UNITS, 3 * MIN_UNITS):
                eff = ck + ct / 2
                if abs(ct / eff / t - 1) <= t_tol:
                    for cx in range(MIN_UNITS, int(2 * c * eff) + 2):
                        sets.append((ck, ct, cx, eff, cx / eff / c))
        return sets
    return [(a, b) for a in side(1, (1, 3)) for b in side(3, (3, 1)) if abs(a[4] * b[4] - 1) <= k_tol]


def ranked_starts(r, fclk=F_CLK_FAST, lo=126, hi=176, detune=np.linspace(-0.01, 0.01, 9)):
    """The rounding search's first step: for each end set (_end_sets), the resonators' counts
    continuous and each resonator detuned over `detune` (a share of its loop gain), the input count
    and detuning of the least score. Returns (score, count row) pairs, best first."""
    ref = UNITS_EARLIER.ck
    ranked = []
    for (ck1, c11, c13, e1, _), (ck3, c33, c31, e3, _) in _end_sets(r, lo, hi):
        d_in, d_out = (m.ravel() for m in np.meshgrid(detune, detune, indexing="ij"))
        n = d_in.size
        rows = np.column_stack([np.full(n, ck1), np.full(n, ref[2]), np.full(n, ck3), np.full(n, ref[4]),
                                np.full(n, r.branch[(1, "in")] * e1), r.branch[(1, 2)] * e1 * (1 + d_in),
                                np.full(n, c13), np.full(n, c11), np.full(n, r.branch[(2, 1)] * ref[2]),
                                np.full(n, c31), r.branch[(3, 4)] * e3 * (1 + d_out), np.full(n, c33),
                                np.full(n, r.branch[(4, 3)] * ref[4])]).astype(float)
        fig = grid_figures(rows, fclk)
        inside = (fig["swing"][:, 0] >= SWING_BAND[0]) & (fig["swing"][:, 0] <= SWING_BAND[1])
        for res, total in resonator_totals(rows, _cc_estimate(rows)).items():
            inside &= total <= ARRAY_UNITS[res] - CC_MARGIN
        want = rows[:, 4] * 10 ** (-fig["gain_db"] / 20)
        inputs = range(max(MIN_UNITS, int(np.nanmin(want, initial=1e9))), int(np.nanmax(want, initial=0)) + 2)
        for c1in in inputs:
            trial = dict(fig, gain_db=fig["gain_db"] + 20 * np.log10(c1in / rows[:, 4]))
            score = np.abs(_budget_errors(trial)).max(1)
            score = np.where(np.isnan(score) | ~inside, np.inf, score)
            m = int(np.argmin(score))
            if np.isfinite(score[m]):
                x = rows[m].copy()
                x[4] = c1in
                ranked.append((float(score[m]), tuple(int(v) for v in np.round(x))))
    return sorted(ranked)


def descend(x, fclk=F_CLK_FAST, lo=126, hi=176):
    """Steepest descent of search_score over every change of one or two counts by one unit."""
    x = np.asarray(x, dtype=float)
    steps = [s * np.eye(x.size)[i] for i in range(x.size) for s in (-1, 1)]
    steps += [a + b for i, j in itertools.combinations(range(x.size), 2)
              for a in (steps[2 * i], steps[2 * i + 1]) for b in (steps[2 * j], steps[2 * j + 1])]
    steps = np.array(steps)
    score = search_score(x[None], fclk, lo, hi)[0]
    while True:
        trial = x + steps
        s = search_score(trial, fclk, lo, hi)
        m = int(np.argmin(s))
        if s[m] >= score - 1e-12:
            return x, float(score)
        x, score = trial[m], s[m]


def unit_design(fclk=F_CLK_FAST, lo=126, hi=176, starts=24):
    """Integer counts with every capacitor of at least MIN_UNITS, each Ck between `lo` and `hi` units
    (2.5 to 3.5 pF), each resonator within its drawn array and each integrator's swing within
    SWING_BAND, that minimise search_score (rounding_score's budgets, the ripple among them).

    The counts that set the ripple are the smallest: the terminations (3 to 5 units), the couplings
    and the input. So the search ranks every end set of integrator 1 and 3 first (ranked_starts),
    then rounds the resonators of the best `starts` of them and descends (descend). Each Cc is then
    searched for the compensation with the drawn virtual-ground wiring (cpar_of)."""
    found = {}
    for _, x in ranked_starts(trimmed_design(fclk), fclk, lo, hi)[:starts]:
        x, score = descend(x, fclk, lo, hi)
        found[tuple(int(v) for v in x)] = score
    best = min(found, key=found.get)
    if found[best] >= 10:
        raise ValueError(f"no count set within the bounds (best score {found[best]:.3g})")

    caps = Caps(dict(zip((1, 2, 3, 4), best[:4])), dict(zip(BRANCHES, best[4:])), {})
    caps.cc = {res: round(CC_SHARE[res] * caps.branch[RESONATORS[res][::-1]]) for res in RESONATORS}
    cpar = cpar_of(caps)
    for res in RESONATORS:
        caps.cc[res] = best_cc(caps, res, cpar=cpar)[0]
    rows = count_rows([caps])
    for res, total in resonator_totals(rows, {k: np.array([v]) for k, v in caps.cc.items()}).items():
        if total[0] > ARRAY_UNITS[res]:
            raise ValueError(f"resonator_{res} needs {total[0]:.0f} units, "
                             f"its array holds {ARRAY_UNITS[res]}")
    return caps


# Integer counts as drawn (units of UNIT_FF), kept here so that the netlists, the tests and the model
# read one table; tests/test_design.py checks that spice/resonator_*.sp hold them. They are
# unit_design()'s counts: their charge model ripples by 0.076 dB (doc/ripple.md).
UNITS = Caps(ck={1: 166, 2: 129, 3: 143, 4: 137},
             branch={(1, "in"): 11, (1, 2): 107, (1, 3): 6, (1, 1): 4, (2, 1): 77,
                     (3, 1): 3, (3, 4): 61, (3, 3): 4, (4, 3): 125},
             cc={"in": 266, "out": 213})

# The counts drawn before, from the earlier rounding search (before the terminations were
# pre-distorted and the ripple entered the score; their charge model ripples by 0.38 dB). The search
# still starts from them (ranked_starts' Ck2 and Ck4, CC_SHARE), so that unit_design() returns UNITS,
# and doc/ripple.md compares the two tables.
UNITS_EARLIER = Caps(ck={1: 173, 2: 128, 3: 136, 4: 138},
                     branch={(1, "in"): 10, (1, 2): 110, (1, 3): 6, (1, 1): 4, (2, 1): 77,
                             (3, 1): 3, (3, 4): 59, (3, 3): 3, (4, 3): 124},
                     cc={"in": 266, "out": 207})

ARRAY_UNITS = {"in": 19 * 41, "out": 17 * 41}   # active units of each drawn array
SWING_BAND = (0.8 * SWING, 1.2 * SWING)         # the drawn counts reach 1.80, the earlier 1.78
# Cc over the branch by which its C integrator reads the L integrator, whose charge error it
# cancels (3.45 and 3.51 for the earlier counts): the estimate that the rounding search uses before
# each Cc is searched again, with CC_MARGIN units kept free for the difference.
CC_SHARE = {res: UNITS_EARLIER.cc[res] / UNITS_EARLIER.branch[(kc, kl)]
            for res, (kl, kc) in RESONATORS.items()}
CC_MARGIN = 6


def cpar_of(caps):
    """Each virtual ground's parasitic over its Ck: the extracted wiring, switch junctions and
    top-plate tracks (truldi.parasitics, design review R24) and the OTA's gate; the buffer's gate is
    CIN_BUF."""
    return {k: (parasitics.VG_FF[k] + OTA_CIN_FF) / (caps.ck[k] * UNIT_FF) for k in caps.ck}


CPAR = cpar_of(UNITS)


def centre_phase_deg(caps=UNITS, fclk=F_CLK_FAST):
    """Phase of the output over the input at the centre, both read at the end of phase 1 (the
    filter benches' sampling): the design phase that the pulse fit checks its polarity against."""
    net = build_net(caps, comp=False)
    return float(np.degrees(np.angle(response(net, [fclk / 10], fclk)[0])))


def offset_gains(caps, **kw):
    """DC gain from each OTA's and buffer's input offset to the filter output (design review R5)."""
    net = build_net(caps, **kw)
    return net.dc_offsets("out3", phase=PHASE[3])


def required_bandwidth(caps, fclk=F_CLK_FAST, t_usable=None, eps=1e-3, cpar=None, cin=CIN_BUF):
    """Unity-gain bandwidth each OTA needs from eq. 19c of the reference (section 3.1),
    eps = exp(-2 pi B t / (1 + k)), with 1 + k taken from everything on its virtual ground in each
    phase in which it must settle (design review R3). Returns {name: (phase, 1+k, B_Hz)}."""
    cpar = CPAR if cpar is None else cpar
    if t_usable is None:
        t_usable = 0.5 / fclk - 10e-9     # half period less non-overlap (<= 8 ns) and edges
    out = {}
    for k in (1, 2, 3, 4):
        ck = caps.ck[k]
        on_vg = {PHASE[k]: sum(v for b, v in caps.branch.items() if b[0] == k)}
        res = [r for r, ks in RESONATORS.items() if k in ks][0]
        kl, kc = RESONATORS[res]
        hold = 3 - PHASE[k]
        on_vg[hold] = caps.cc[res] if k == kc else 0.0
        for ph, c in on_vg.items():
            onek = 1 + (c + (share(cpar, k) + cin) * ck) / ck
            b = math.log(1 / eps) * onek / (2 * math.pi * t_usable)
            out[f"{NAMES[k]}_ph{ph}"] = (ph, onek, b)
    return out
