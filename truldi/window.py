"""When the output is valid within the clock, from a filter bench's samples.txt (the datasheet).

    python3 -m truldi.window SAMPLES [--tol-pct 1]

The output (vout less vagnd) is read against its value at the end of phase 1, the value that the
bench's fit samples (truldi.fit.GUARD before p1 falls). For every clock of the pulse response whose
end-of-phase-1 value is at least LEVEL of the largest, it prints:

- settle_ns: the longest time from p1 rising until the output stays within tol of that value;
- phase1_ns: the shortest phase 1 (p1 rising to p1 falling, at half of p1's high level);
- hold_dev_pct: the largest departure from that value while p2 is high, from EDGE after p2 rises
  until p2 falls;
- spike_mv: the largest departure from p1 falling to p1 rising again, the kicks at the clock
  edges included, in mV.

Tolerance and hold departure are relative to the largest end-of-phase-1 value. A missing or garbled
file, a file without p1 or p2, or fewer than MIN_CLOCKS clocks above LEVEL is an error (exit 1).
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from truldi.fit import GUARD, FitError, falling_edges, read_samples

LEVEL = 0.1
MIN_CLOCKS = 5
EDGE = 5e-9          # s after p2 rises: its kick is over (non-overlap 2.8 to 4.7 ns)


def rising_edges(t, v):
    """Times where v rises through half its high level, interpolated (mirror of falling_edges)."""
    return falling_edges(t[::-1], v[::-1])[::-1]


def _phase(t, v):
    """(rising, falling) pairs of one phase line."""
    rises, falls = rising_edges(t, v), falling_edges(t, v)
    pairs = []
    for r in rises:
        f = falls[falls > r]
        if f.size:
            pairs.append((r, f[0]))
    return pairs


def window(d: dict, tol: float = 1e-2) -> dict:
    for name in ("time", "vout", "vagnd", "vp1", "vp2"):
        if name not in d:
            raise FitError(f"no column {name}")
    t, out = d["time"], d["vout"] - d["vagnd"]
    p1, p2 = _phase(t, d["vp1"]), _phase(t, d["vp2"])
    clocks = []
    for (r, f), (r_next, _) in zip(p1, p1[1:]):
        hold = [(a, b) for a, b in p2 if f < a and b < r_next]
        if f < r_next and len(hold) == 1:
            clocks.append((r, f, r_next, *hold[0]))
    if not clocks:
        raise FitError("no whole clock with one phase 2")
    ends = np.array([np.interp(c[1] - GUARD, t, out) for c in clocks])
    peak = float(np.max(np.abs(ends)))
    if not peak > 0:
        raise FitError("no output")
    used = [k for k, y in enumerate(ends) if abs(y) >= LEVEL * peak]
    if len(used) < MIN_CLOCKS:
        raise FitError(f"{len(used)} clocks above {LEVEL:g} of the peak, fewer than {MIN_CLOCKS}")
    settle, hold, spike, phase1 = 0.0, 0.0, 0.0, np.inf
    for k in used:
        r, f, r_next, h_on, h_off = clocks[k]
        y = ends[k]
        inside = (t >= r) & (t <= f - GUARD)
        off = np.nonzero(np.abs(out[inside] - y) > tol * peak)[0]
        if off.size:
            settle = max(settle, float(t[inside][off[-1]] - r))
        held = (t >= h_on + EDGE) & (t <= h_off)
        if np.any(held):
            hold = max(hold, float(np.max(np.abs(out[held] - y))))
        after = (t >= f) & (t <= r_next)
        spike = max(spike, float(np.max(np.abs(out[after] - y))))
        phase1 = min(phase1, float(f - r))
    return {"settle_ns": settle * 1e9, "phase1_ns": phase1 * 1e9, "hold_dev_pct": 100 * hold / peak,
            "spike_mv": spike * 1e3, "clocks": len(used), "peak_mv": peak * 1e3}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.window", description=__doc__.split("\n")[0])
    p.add_argument("samples")
    p.add_argument("--tol-pct", type=float, default=1.0)
    a = p.parse_args(argv)
    try:
        w = window(read_samples(a.samples), a.tol_pct / 100)
    except FitError as exc:
        print(f"window error: {exc}")
        return 1
    for k in ("settle_ns", "phase1_ns", "hold_dev_pct", "spike_mv", "peak_mv"):
        print(f"{k} = {w[k]:.4g}")
    print(f"clocks = {w['clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
