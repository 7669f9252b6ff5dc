"""Truldi design: prototype, leapfrog of LDI integrators, capacitor counts and the charge model.

Signal path (architecture, "Signal path"; reference "Monolithic IF filter in SC technique",
section 2.1 and Table I, Fig. 7c for the bilinear terminations):
  * doubly terminated second-order 0.1 dB Chebyshev lowpass, series L then shunt C;
  * lowpass to bandpass at f0 = fclk/10, prewarped through the LDI map
    s <-> fclk (z^1/2 - z^-1/2), i.e. Omega = 2 fclk sin(pi f / fclk);
  * four integrators: I1 (L1 current, out i1), I2 (C1 voltage), I3 (C2 voltage, the output v2),
    I4 (L2 current). I1 and I4 transfer in phase 2, I2 and I3 in phase 1;
  * each bilinear termination -(G/2)(v[n] + v[n-1]) is built as an inverting own-output branch G
    on an integrating capacitor reduced by G/2: the same charge equation, and stray-insensitive.
Every figure here comes from the exact charge equations of truldi.scnet.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from truldi.scnet import SCNet

F_CLK_FAST = 4.65e6
F_CLK_SLOW = 2.325e6
BW_RATIO = 155.0          # nominal -3 dB bandwidth = fclk / 155 (30 kHz at 4.65 MHz)
RIPPLE_DB = 0.1


# ---------------------------------------------------------------- prototype
def chebyshev_g(n: int = 2, ripple_db: float = RIPPLE_DB):
    """g-values of the doubly terminated Chebyshev lowpass (Matthaei, Young and Jones' recursion).
    Returns g1..gn and the load g(n+1) (RL/RS), RS = 1."""
    beta = math.log(1.0 / math.tanh(ripple_db / 17.37))
    gam = math.sinh(beta / (2 * n))
    a = [math.sin((2 * k - 1) * math.pi / (2 * n)) for k in range(1, n + 1)]
    b = [gam ** 2 + math.sin(k * math.pi / n) ** 2 for k in range(1, n + 1)]
    g = [2 * a[0] / gam]
    for k in range(2, n + 1):
        g.append(4 * a[k - 2] * a[k - 1] / (b[k - 2] * g[-1]))
    if n % 2:
        gl = 1.0
    else:
        gl = 1.0 / math.tanh(beta / 4) ** 2
    return g, gl


def prototype_response(w, g=None, gl=None):
    """V2/Vs of the lowpass ladder Vs - RS(=1) - series L=g1 - shunt C=g2 || RL=gl."""
    if g is None:
        g, gl = chebyshev_g()
    s = 1j * np.asarray(w, dtype=float)
    zl = 1.0 / (s * g[1] + 1.0 / gl)
    return zl / (1.0 + s * g[0] + zl)


def band_ratio(g=None, gl=None):
    """-3 dB band over ripple band of the lowpass prototype (about 1.943)."""
    h0 = np.max(np.abs(prototype_response(np.linspace(0, 1, 2001), g, gl)))
    f = lambda w: abs(prototype_response([w], g, gl)[0]) - h0 / math.sqrt(2)
    return optimize.brentq(f, 1.0, 5.0)


# ---------------------------------------------------------------- leapfrog
@dataclass
class Caps:
    """Capacitors in units of one integrator's own scale, as ratios to each Ck (floats) or counts."""
    ck: dict          # integrating capacitor of I1..I4 (physical, after the bilinear reduction)
    branch: dict      # (dest, src) -> capacitor; src 'in' is the filter input, src == dest a termination

    def scaled(self, k):
        return Caps({i: v * k for i, v in self.ck.items()}, {b: v * k for b, v in self.branch.items()})


# sign of each branch into its integrator (analog equations, RS = 1):
#   L1 s i1 = vs - i1 - vc1 - v2 ; C1 s vc1 = i1 ; C2 s v2 = i1 - il2 - v2/RL ; L2 s il2 = v2
SIGNS = {(1, "in"): +1, (1, 2): -1, (1, 3): -1, (1, 1): -1,
         (2, 1): +1,
         (3, 1): +1, (3, 4): -1, (3, 3): -1,
         (4, 3): +1}
PHASE = {1: 2, 2: 1, 3: 1, 4: 2}     # phase in which each integrator transfers


def ideal_design(fclk=F_CLK_FAST, f_edges=None, swing=1.5):
    """Capacitor ratios (Ck = 1 for each integrator) from the prewarped prototype.

    f_edges: the -3 dB edges the prototype is mapped to (default: the nominal edges).
    swing: peak of each internal integrator output over the passband, relative to the output
    at the centre (0.3 V against 0.2 V)."""
    g, gl = chebyshev_g()
    f0 = fclk / 10
    if f_edges is None:
        bw = fclk / BW_RATIO
        fl = -bw / 2 + math.sqrt(bw * bw / 4 + f0 * f0)
        f_edges = (fl, fl + bw)
    om = [2 * fclk * math.sin(math.pi * f / fclk) for f in f_edges]
    w0 = math.sqrt(om[0] * om[1])
    br = (om[1] - om[0]) / band_ratio(g, gl)
    L1, C1 = g[0] / br, br / (g[0] * w0 * w0)
    C2, L2 = g[1] / br, br / (g[1] * w0 * w0)
    X = {1: L1 * fclk, 2: C1 * fclk, 3: C2 * fclk, 4: L2 * fclk}
    coef = {(1, "in"): 1.0, (1, 2): 1.0, (1, 3): 1.0, (1, 1): 1.0, (2, 1): 1.0,
            (3, 1): 1.0, (3, 4): 1.0, (3, 3): 1.0 / gl, (4, 3): 1.0}
    # scaling: alpha[k] multiplies state k; the output alpha[3] sets 0 dB at the centre
    alpha = {k: 1.0 for k in (1, 2, 3, 4)}
    alpha["in"] = 1.0
    caps = _caps_from(X, coef, alpha)
    net = build_net(caps)
    fgrid = np.linspace(f0 - 3 * (f_edges[1] - f_edges[0]), f0 + 3 * (f_edges[1] - f_edges[0]), 601)
    for _ in range(3):
        h = {k: np.abs(net_response(net, fgrid, fclk, node=f"out{k}")) for k in (1, 2, 3, 4)}
        hc = abs(net_response(net, [math.sqrt(f_edges[0] * f_edges[1])], fclk, node="out3")[0])
        alpha[3] /= hc
        for k in (1, 2, 4):
            alpha[k] *= swing * hc / h[k].max() if False else 1.0
        caps = _caps_from(X, coef, alpha)
        net = build_net(caps)
    # internal swings: each internal state peaks at `swing` times the output at the centre
    for _ in range(3):
        hc = abs(net_response(net, [math.sqrt(f_edges[0] * f_edges[1])], fclk, node="out3")[0])
        for k in (1, 2, 4):
            hk = np.abs(net_response(net, fgrid, fclk, node=f"out{k}")).max()
            alpha[k] *= swing * hc / hk
        caps = _caps_from(X, coef, alpha)
        net = build_net(caps)
    return caps


def _caps_from(X, coef, alpha):
    ck, br = {}, {}
    for (d, s), c in coef.items():
        src = alpha["in"] if s == "in" else alpha[s]
        br[(d, s)] = c * alpha[d] / (src * X[d])
    for k in (1, 2, 3, 4):
        # bilinear: the integrating capacitor less half of the termination branch
        ck[k] = 1.0 - br.get((k, k), 0.0) / 2
    return Caps(ck, br)


# ---------------------------------------------------------------- the charge model
@dataclass
class Compensation:
    """Finite-gain compensation of one resonator: a buffer copies the virtual ground of
    integrator `sense`; Cc's top plate meets the virtual ground of `inject` in phase `p_top`
    (else agnd), its bottom plate meets the buffer output in phase `p_bot` (else agnd)."""
    sense: int
    inject: int
    cc: float
    p_top: int
    p_bot: int
    complete: bool = True     # the sensed integrator's input capacitors rest on the buffer output
    wiring: tuple = ()        # general form: (plate 't'|'b', phase, node) for each switch
    shared: bool = False      # buffer input on vg(sense) while `sense` holds, on vg(inject) while it holds
    cin: float = 0.01         # buffer input capacitance, as a share of Ck


def build_net(caps: Caps, gain=None, comp=(), buf_gain=1.0, cpar=0.0, flip=(), short=()):
    """The filter as an SCNet. gain: dict of OTA gains (default 1e7, near ideal); cpar: parasitic
    of each virtual ground to agnd, as a share of that integrator's Ck (OTA input, wiring)."""
    gain = gain or {}
    n = SCNet()
    n.source("in", 0)
    for k in (1, 2, 3, 4):
        vg, out = f"vg{k}", f"out{k}"
        n.cap(f"ck{k}", vg, out, caps.ck[k])
        n.amp(f"ota{k}", "agnd", vg, out, gain.get(k, 1e7))
        if cpar:
            n.cap(f"cp{k}", vg, "agnd", cpar * caps.ck[k])
    rest = {c.sense: f"buf{j}" for j, c in enumerate(comp) if c.complete}
    rest.update({c.inject: f"buf{j}" for j, c in enumerate(comp) if c.shared})
    for (d, s), c in caps.branch.items():
        sign = SIGNS[(d, s)]
        if s != "in" and s != d and ((d in flip) != (s in flip)):
            sign = -sign      # a negated state variable swaps inverting and non-inverting branches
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
            # complete discharge: the bottom plate meets the virtual ground too during the transfer
            n.switch(b, f"vg{d}" if d in short else "agnd", pt)
    for j, c in enumerate(comp):
        bo = f"buf{j}"
        if c.shared:
            bi = f"bin{j}"
            n.cap(f"cin{j}", bi, "agnd", c.cin)
            n.switch(bi, f"vg{c.sense}", 3 - PHASE[c.sense])
            n.switch(bi, f"vg{c.inject}", 3 - PHASE[c.inject])
            n.buffer(f"buf{c.sense}{c.inject}", bi, bo, buf_gain)
        else:
            n.buffer(f"buf{c.sense}", f"vg{c.sense}", bo, buf_gain)
        t, b = f"tc{j}", f"bc{j}"
        n.cap(f"cc{j}", t, b, c.cc)
        if c.wiring:
            for plate, ph, node in c.wiring:
                node = {"buf": bo, "vgs": f"vg{c.sense}", "vgi": f"vg{c.inject}",
                        "outs": f"out{c.sense}", "outi": f"out{c.inject}"}.get(node, node)
                n.switch(t if plate == "t" else b, node, ph)
            continue
        n.switch(t, f"vg{c.inject}", c.p_top)
        n.switch(t, "agnd", 3 - c.p_top)
        n.switch(b, bo, c.p_bot)
        n.switch(b, "agnd", 3 - c.p_bot)
    return n


def net_response(net, freqs, fclk, node="out3"):
    return net.response(node, freqs, fclk, phase=PHASE[int(node[-1])] if node.startswith("out") else 1)
