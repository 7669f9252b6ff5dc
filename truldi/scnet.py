"""Charge-domain analysis of a two-phase switched-capacitor network.

A network is capacitors between nodes, switches closed in one phase, amplifiers and sources.
At the end of each phase every node voltage follows from:
  * a driven group (holds 'agnd', a source, or an amplifier output): its driving equation;
  * a floating group (plates joined by closed switches, no driver): conservation of the charge
    that its plates held at the end of the previous phase.
Amplifiers are ideal voltage-controlled sources of finite gain, vout = A (v+ - v- + vos); buffers
are vout = g vin + vos. Settling is taken as complete (the bandwidth error of eq. 19c in
"Monolithic IF filter in SC technique", section 3.1, is budgeted separately).

Each phase is a linear map v_end = M v_prev + N w, with w = [input, offsets...]. The clock
period runs phase 1, then phase 2, and the state x[n] is every node voltage at the end of
phase 2 of period n. Voltages are relative to the analog ground.
"""
from __future__ import annotations

from dataclasses import dataclass, field
import numpy as np


@dataclass
class SCNet:
    nodes: list = field(default_factory=lambda: ["agnd"])
    caps: list = field(default_factory=list)       # (name, a, b, C)
    switches: list = field(default_factory=list)   # (a, b, phase)
    amps: list = field(default_factory=list)       # (name, inp, inn, out, A)
    buffers: list = field(default_factory=list)    # (name, inp, out, g)
    sources: dict = field(default_factory=dict)    # node -> input index (0 is the signal)

    def node(self, n: str) -> int:
        if n not in self.nodes:
            self.nodes.append(n)
        return self.nodes.index(n)

    def cap(self, name, a, b, c):
        self.node(a), self.node(b)
        self.caps.append((name, a, b, float(c)))

    def switch(self, a, b, phase):
        self.node(a), self.node(b)
        self.switches.append((a, b, phase))

    def amp(self, name, inp, inn, out, gain):
        for n in (inp, inn, out):
            self.node(n)
        self.amps.append((name, inp, inn, out, float(gain)))

    def buffer(self, name, inp, out, gain):
        self.node(inp), self.node(out)
        self.buffers.append((name, inp, out, float(gain)))

    def source(self, node, index=0):
        self.node(node)
        self.sources[node] = index

    # ---- analysis ----
    def offsets(self) -> list:
        """Names of the offset inputs, in the order of w[1:]."""
        return [a[0] for a in self.amps] + [b[0] for b in self.buffers]

    def groups(self, phase: int) -> dict:
        """{node: representative node} for the nodes joined by the switches closed in `phase`."""
        parent = {n: n for n in self.nodes}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for a, b, p in self.switches:
            if p == phase:
                ra, rb = find(a), find(b)
                if ra != rb:
                    parent[ra] = rb
        return {n: find(n) for n in self.nodes}

    def phase_map(self, phase: int):
        """M, N with v_end = M v_prev + N w for one phase."""
        nn = len(self.nodes)
        idx = {n: i for i, n in enumerate(self.nodes)}
        rep = self.groups(phase)
        gl = list(dict.fromkeys(idx[rep[n]] for n in self.nodes))
        gi = {r: k for k, r in enumerate(gl)}
        ng = len(gl)
        grp = [gi[idx[rep[n]]] for n in self.nodes]
        noff = len(self.offsets())
        nw = 1 + noff
        A = np.zeros((ng, ng))
        Bv = np.zeros((ng, nn))   # coefficient on v_prev
        Bw = np.zeros((ng, nw))
        driven = {}
        def drive(g, what):
            if g in driven:
                raise ValueError(f"phase {phase}: group of {self.nodes[gl[g]]} driven twice "
                                 f"({driven[g]} and {what})")
            driven[g] = what
        g0 = grp[idx["agnd"]]
        drive(g0, "agnd")
        A[g0, g0] = 1.0
        for node, k in self.sources.items():
            g = grp[idx[node]]
            drive(g, node)
            A[g, g] = 1.0
            Bw[g, k] = 1.0
        for j, (name, inp, inn, out, gain) in enumerate(self.amps):
            g = grp[idx[out]]
            drive(g, name)
            # v_out - A (v_inp - v_inn) = A vos
            A[g, g] += 1.0
            A[g, grp[idx[inp]]] -= gain
            A[g, grp[idx[inn]]] += gain
            Bw[g, 1 + j] = gain
        for j, (name, inp, out, gain) in enumerate(self.buffers):
            g = grp[idx[out]]
            drive(g, name)
            A[g, g] += 1.0
            A[g, grp[idx[inp]]] -= gain
            Bw[g, 1 + len(self.amps) + j] = 1.0
        for g in range(ng):
            if g in driven:
                continue
            # charge conservation: sum over plates in g of C (v_g - v_other) now = before
            any_cap = False
            for _, a, b, c in self.caps:
                ia, ib = idx[a], idx[b]
                for this, other in ((ia, ib), (ib, ia)):
                    if grp[this] == g:
                        any_cap = True
                        A[g, g] += c
                        A[g, grp[other]] -= c
                        Bv[g, this] += c
                        Bv[g, other] -= c
            if not any_cap:
                raise ValueError(f"phase {phase}: node group of {self.nodes[gl[g]]} floats with no capacitor")
        Ainv = np.linalg.inv(A)
        G = np.zeros((nn, ng))
        for i in range(nn):
            G[i, grp[i]] = 1.0
        return G @ Ainv @ Bv, G @ Ainv @ Bw

    def period(self):
        """P, Q, M1, N1: x[n] = P x[n-1] + Q w ; end of phase 1: v1 = M1 x[n-1] + N1 w."""
        M1, N1 = self.phase_map(1)
        M2, N2 = self.phase_map(2)
        return M2 @ M1, M2 @ N1 + N2, M1, N1

    def response(self, out: str, freqs, fclk: float, phase: int = 1, w_index: int = 0):
        """Frequency response from input w[w_index] (held over the period) to node `out`
        sampled at the end of `phase` (1 or 2)."""
        P, Q, M1, N1 = self.period()
        o = self.nodes.index(out)
        n = P.shape[0]
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(freqs, dtype=float)) / fclk)
        lhs = z[:, None, None] * np.eye(n)[None] - P[None]
        X = np.linalg.solve(lhs, np.broadcast_to(Q[:, w_index], (z.size, n))[..., None])[..., 0]
        if phase == 2:
            return z * X[:, o]
        return X @ M1[o] + N1[o, w_index]

    def poles(self, tol=1e-9):
        P, *_ = self.period()
        ev = np.linalg.eigvals(P)
        return ev[np.abs(ev) > tol]

    def dc_offsets(self, out: str, phase: int = 1):
        """Gain from each offset (amplifier, buffer) to node `out` at DC, at the end of `phase`."""
        P, Q, M1, N1 = self.period()
        n = P.shape[0]
        X = np.linalg.solve(np.eye(n) - P, Q)
        V = (M1 @ X + N1) if phase == 1 else X
        o = self.nodes.index(out)
        return dict(zip(self.offsets(), V[o, 1:]))
