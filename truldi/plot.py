"""Plot of a filter bench's fitted response beside the charge model's (make sim).

    python3 -m truldi.plot SAMPLES --fclk HZ --out PNG [--title TEXT]

SAMPLES is the samples.txt that a filter bench wrote (see truldi.fit). The transistor response is
the fourth-order model that truldi.fit fits to it; the reference is truldi.design's charge model of
the product's capacitor counts with ideal amplifiers. Both are drawn over fclk/10 +- 150 kHz
(scaled with the clock), with the -3 dB band and the +-100 kHz points marked.
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from truldi import design, fit
from truldi.figures import mag


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.plot", description=__doc__.split("\n")[0])
    p.add_argument("samples")
    p.add_argument("--fclk", type=float, required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--title", default="")
    a = p.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        u, y = fit.sample(fit.read_samples(a.samples), a.fclk, "p1", "p1")
        res = fit.analyse(u, y, a.fclk)
        bb, aa, *_ = fit.fit_model(u, y)
    except fit.FitError as exc:
        print(f"plot error: {exc}")
        return 1
    f0 = a.fclk / 10
    span = 150e3 * a.fclk / design.F_CLK_FAST
    f = np.linspace(f0 - span, f0 + span, 1201)
    h_tr = 20 * np.log10(mag(bb, aa, f, a.fclk))
    net = design.build_net(design.UNITS, comp=False)
    h_id = 20 * np.log10(np.abs(design.response(net, f, a.fclk)))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot((f - f0) / 1e3, h_id, "--", color="0.5", label="charge model, ideal amplifiers")
    ax.plot((f - f0) / 1e3, h_tr, color="C0", label="transistors (fitted 4th-order model)")
    for x in (-100, 100):
        ax.axvline(x * a.fclk / design.F_CLK_FAST, color="C3", lw=0.6, ls=":")
    ax.axhline(-3, color="0.7", lw=0.6)
    ax.set_xlabel(f"frequency - {f0 / 1e3:.1f} kHz (kHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(-45, 3)
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower center", fontsize=8)
    ax.set_title(a.title or f"fc {res['fc_err_pct']:+.3f}%, bw {res['bw_err_pct']:+.2f}%, "
                 f"gain {res['gain_db']:+.2f} dB, selectivity {res['selectivity_db']:.1f} dB",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
