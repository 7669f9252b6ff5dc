"""Recovery of the filter from the rails and from overload (post script of the recovery benches).

    python3 -m truldi.recovery [FILE] --fclk HZ [--clocks 800] [--quiet-from N] [--plot PNG]

FILE (default $SIGNOFF_DIR/samples.txt) is the wrdata file of the recovery benches, in the format of
the filter benches (truldi.fit.read_samples); the output is sampled at the end of phase 1
(truldi.fit.sample) and taken relative to agnd.

From sample N on (--quiet-from: the clock at which the input is quiet again), with y_end the mean of
the last END_SAMPLES samples and d[n] = |y[n] - y_end|:
- envelope: the largest d in each window of WINDOW clocks (one period of the centre, clock/10);
- tau_clk: the envelope's time constant, from a least-squares line through ln(envelope) over the
  windows between FIT_HI and FIT_LO (at least MIN_WINDOWS of them); a growing envelope gives a
  negative slope, which is reported as an error;
- tau_ratio: tau_clk over the filter's own time constant, -1 / ln|z| of its slowest pole in the
  charge model (truldi.design, about 80 clocks);
- peak_mv: the largest d from sample N on; end_dev_mv: the largest d over the last TAIL clocks;
- final_mv: y_end in mV, to be compared with the offset of the filter bench at the same corner.

The run recovers when tau_ratio lies within TAU_RATIO and end_dev_mv is at most END_DEV_MV
(`recovered = 1`, else 0); the deck adds the OTA outputs' range over the last 100 clocks. No figure
is printed, and the exit status is 1, for a missing or garbled file, a run not of --clocks clocks, an
envelope that never falls into the fitting range, or a growing one. --plot draws the output and its
envelope against the fitted decay (for the datasheet).
"""
from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from truldi.fit import FitError, read_samples, sample

WINDOW = 10           # clocks: one period of the centre frequency
END_SAMPLES = 100
TAIL = 50
FIT_HI = 0.1          # V: above this an OTA may still be out of its linear range
FIT_LO = 3e-3         # V: below this the tail and any residual offset drift dominate
MIN_WINDOWS = 4
TAU_RATIO = (0.7, 1.4)
END_DEV_MV = 2.0


class RecoveryError(Exception):
    """The run gives no figures."""


def own_tau_clk() -> float:
    """The filter's own time constant in clocks: its slowest pole in the ideal charge model."""
    from truldi import design
    p = np.abs(design.build_net(design.UNITS, comp=False).poles())
    return float(-1.0 / np.log(p.max()))


def analyse(y: np.ndarray, quiet_from: int = 0, tau_own: float | None = None) -> dict:
    """Figures of an output record y (V, relative to agnd, one sample a clock)."""
    y = np.asarray(y, dtype=float)
    if y.size < quiet_from + END_SAMPLES + MIN_WINDOWS * WINDOW:
        raise RecoveryError(f"{y.size} samples: too few after clock {quiet_from}")
    y_end = float(np.mean(y[-END_SAMPLES:]))
    dev = np.abs(y[quiet_from:] - y_end)
    nwin = dev.size // WINDOW
    env = dev[:nwin * WINDOW].reshape(nwin, WINDOW).max(axis=1)
    centre = quiet_from + WINDOW * (np.arange(nwin) + 0.5)
    # the fitting range: from the first window under FIT_HI to the first under FIT_LO
    below_hi = np.nonzero(env <= FIT_HI)[0]
    if below_hi.size == 0:
        raise RecoveryError(f"the envelope never falls under {FIT_HI * 1e3:.0f} mV")
    start = below_hi[0]
    below_lo = np.nonzero(env[start:] < FIT_LO)[0]
    stop = start + (below_lo[0] if below_lo.size else env.size - start)
    if stop - start < MIN_WINDOWS:
        raise RecoveryError(f"{stop - start} windows between {FIT_HI * 1e3:.0f} and "
                            f"{FIT_LO * 1e3:.0f} mV, fewer than {MIN_WINDOWS}")
    slope = np.polyfit(centre[start:stop], np.log(env[start:stop]), 1)[0]
    if slope >= 0:
        raise RecoveryError(f"the envelope grows or stays (slope {slope:.3g} a clock)")
    tau = -1.0 / slope
    tau_own = own_tau_clk() if tau_own is None else tau_own
    ratio = tau / tau_own
    end_dev = 1e3 * float(np.max(np.abs(y[-TAIL:] - y_end)))
    ok = TAU_RATIO[0] <= ratio <= TAU_RATIO[1] and end_dev <= END_DEV_MV
    return {"tau_clk": tau, "tau_ratio": ratio, "peak_mv": 1e3 * float(dev.max()),
            "end_dev_mv": end_dev, "final_mv": 1e3 * y_end, "recovered": int(ok)}


def plot(y: np.ndarray, f: dict, quiet_from: int, out: str, title: str = "") -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = np.arange(y.size)
    y_end = f["final_mv"] * 1e-3
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    ax.plot(n, 1e3 * y, lw=0.6)
    ax.set_ylabel("output - agnd (mV)")
    ax.grid(True, lw=0.3)
    dev = np.abs(y - y_end)
    bx.semilogy(n[quiet_from:], 1e3 * np.maximum(dev[quiet_from:], 1e-6), lw=0.4, color="0.6",
                label="|output - final level|")
    i0 = quiet_from + int(np.argmax(dev[quiet_from:] <= FIT_HI))
    fitted = dev[i0:i0 + WINDOW].max() * np.exp(-(n[i0:] - i0) / f["tau_clk"])
    bx.semilogy(n[i0:], 1e3 * fitted, "--", color="C3",
                label=f"fitted decay, {f['tau_clk']:.0f} clocks ({f['tau_ratio']:.2f} x the filter's own)")
    bx.set_ylim(1e-3, 2e3)
    bx.set_xlabel("clock")
    bx.set_ylabel("mV")
    bx.grid(True, lw=0.3, which="both")
    bx.legend(fontsize=8, loc="upper right")
    from truldi.curves import wrap_title
    ax.set_title(wrap_title(title, fig, 9), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.recovery", description=__doc__.split("\n")[0])
    p.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/samples.txt)")
    p.add_argument("--fclk", type=float, required=True, help="clock frequency, Hz")
    p.add_argument("--clocks", type=int, default=800, help="the bench's run length in clocks")
    p.add_argument("--quiet-from", type=int, default=0, help="first clock with a quiet input")
    p.add_argument("--plot", help="PNG of the output and its envelope")
    p.add_argument("--title", default="", help="the plot's title")
    a = p.parse_args(argv)
    path = a.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "samples.txt")
    try:
        _, y = sample(read_samples(path), a.fclk, "p1", "p1", clocks=a.clocks)
        f = analyse(y, a.quiet_from)
    except (FitError, RecoveryError) as exc:
        print(f"truldi.recovery: {exc}", file=sys.stderr)
        return 1
    for k, v in f.items():
        print(f"{k} = {v:.6g}")
    if a.plot:
        plot(y, f, a.quiet_from, a.plot, a.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
