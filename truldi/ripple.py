"""Passband ripple of the charge model and its causes, the figures of doc/ripple.md.

    python3 -m truldi.ripple

Prints one markdown line per case: the ripple (truldi.figures.passband_ripple), its peaks and its
valley, then the share of each cause, then the rows' design figures of the earlier and the drawn counts
side by side (design_figures). Every case is the charge model (truldi.design.build_net) with
ideal amplifiers and no compensation unless its label says otherwise. The ideal terminations are
the LDI equations (truldi.design.ldi_magnitudes), since no switched-capacitor branch realises them.
"""
from __future__ import annotations

import sys

import numpy as np

from truldi import design
from truldi.figures import passband_ripple

GRID = np.linspace(design.F_CLK_FAST / 10 - 160e3, design.F_CLK_FAST / 10 + 160e3, 1601)


def _ideal_terminations(caps):
    rows = design.count_rows([caps])
    return passband_ripple(lambda f: design.ldi_magnitudes(rows, f, termination="ideal")[0, :, 2],
                           design.F_CLK_FAST, GRID)


def _with_cc(ratios):
    # Cc in units of its C integrator's Ck, as on the earlier counts
    cc = {res: design.UNITS_EARLIER.cc[res] / design.UNITS_EARLIER.ck[kc] * ratios.ck[kc]
          for res, (_, kc) in design.RESONATORS.items()}
    return design.Caps(ratios.ck, ratios.branch, cc)


def cases():
    """{key: (label, passband_ripple's dict, or the reason there is none)}."""
    earlier_from = design.trimmed_design(corrected=False)
    corrected = design.trimmed_design()
    gain = lambda a: {k: a for k in (1, 2, 3, 4)}  # noqa: E731
    runs = {
        "ratios": ("ratios of the earlier counts (trimmed, terminations as synthesised)",
                   lambda: design.filter_ripple(earlier_from, comp=False)),
        "untrimmed": ("the same ratios before the edge trimming",
                      lambda: design.filter_ripple(design.ideal_design(corrected=False), comp=False)),
        "ideal_terms": ("the same ratios, terminations ideal (LDI equations)",
                        lambda: _ideal_terminations(earlier_from)),
        "corrected": ("terminations pre-distorted by 1/cos(pi/10), trimmed (the synthesis now)",
                      lambda: design.filter_ripple(corrected, comp=False)),
        "comp_cpar": ("ratios of the earlier counts with the compensation and CPAR, ideal gain",
                      lambda: design.filter_ripple(_with_cc(earlier_from), cpar=design.CPAR)),
        "comp_a300": ("the same at an OTA gain of 300",
                      lambda: design.filter_ripple(_with_cc(earlier_from), gain=gain(300), cpar=design.CPAR)),
        "comp_a300_buffer": ("the same with the buffer's gain 0.9968 (buffer_loop, ss_hot)",
                             lambda: design.filter_ripple(_with_cc(earlier_from), gain=gain(300),
                                                          cpar=design.CPAR, buf_gain=0.9968)),
        "no_comp_a1000": ("ratios of the earlier counts, no compensation, gain 1000",
                          lambda: design.filter_ripple(earlier_from, gain=gain(1000), cpar=design.CPAR,
                                                       comp=False)),
        "no_comp_a300": ("the same at a gain of 300",
                         lambda: design.filter_ripple(earlier_from, gain=gain(300), cpar=design.CPAR,
                                                      comp=False)),
        "earlier": ("earlier counts (UNITS_EARLIER)",
                    lambda: design.filter_ripple(design.UNITS_EARLIER, comp=False)),
        "earlier_ideal_terms": ("earlier counts, terminations ideal (LDI equations)",
                                lambda: _ideal_terminations(design.UNITS_EARLIER)),
        "earlier_a300": ("earlier counts with the compensation and their CPAR, gain 300",
                         lambda: design.filter_ripple(design.UNITS_EARLIER, gain=gain(300),
                                                      cpar=design.cpar_of(design.UNITS_EARLIER))),
        "drawn": ("drawn counts (UNITS)", lambda: design.filter_ripple(design.UNITS, comp=False)),
        "drawn_a300": ("drawn counts with the compensation and CPAR, gain 300",
                       lambda: design.filter_ripple(design.UNITS, gain=gain(300), cpar=design.CPAR)),
        "drawn_a100": ("the same at a gain of 100",
                       lambda: design.filter_ripple(design.UNITS, gain=gain(100), cpar=design.CPAR)),
    }
    out = {}
    for key, (label, run) in runs.items():
        try:
            out[key] = (label, run())
        except ValueError as e:
            out[key] = (label, str(e))
    return out


def shares(c):
    """Each cause's share of the ratios' ripple over the prototype's 0.1 dB, and the rounding's (dB)."""
    r = {k: v[1]["ripple_db"] for k, v in c.items() if isinstance(v[1], dict)}
    return {
        "excess of the ratios over 0.1 dB": r["ratios"] - design.RIPPLE_DB,
        "bilinear terminations, their value at the centre": r["ratios"] - r["corrected"],
        "bilinear terminations, their slope across the band": r["corrected"] - design.RIPPLE_DB,
        "LDI mapping with its prewarping": r["ideal_terms"] - design.RIPPLE_DB,
        "edge trimming": r["ratios"] - r["untrimmed"],
        "compensation network and CPAR, ideal gain": r["comp_cpar"] - r["ratios"],
        "rounding to the earlier counts": r["earlier"] - r["ratios"],
    }


def design_figures(caps, cpar):
    """The rows' design figures of one count table, charge model: {label: value}."""
    gain = lambda a: {k: a for k in (1, 2, 3, 4)}  # noqa: E731
    f = design.filter_figures(caps, comp=False)
    low = design.filter_figures(caps, gain=gain(200), cpar=cpar)
    out = {
        "ripple, ideal amplifiers (dB)": design.filter_ripple(caps, comp=False)["ripple_db"],
        "centre error (%)": f["fc_err_pct"],
        "-3 dB bandwidth error (%)": f["bw_err_pct"],
        "gain at the centre (dB)": f["gain_db"],
        "selectivity at +-100 kHz (dB)": f["selectivity_db"],
    }
    for res in design.RESONATORS:
        out[f"resonator_{res}, resonance from clock/10 (%)"] = 100 * (design.resonator_pole(caps, res)[0] - 1)
    out.update({
        "whole filter at a gain of 200, centre error (%)": low["fc_err_pct"],
        "whole filter at a gain of 200, bandwidth error (%)": low["bw_err_pct"],
        "whole filter at a gain of 200, gain (dB)": low["gain_db"],
    })
    for res in design.RESONATORS:
        df0, dq = design.resonator_errors(caps, res, 200, cpar=cpar)
        out[f"resonator_{res} at a gain of 200, f0 error (%)"] = df0
        out[f"resonator_{res} at a gain of 200, Q error (%)"] = dq
    need = design.required_bandwidth(caps, cpar=cpar)
    out["largest OTA bandwidth need (MHz)"] = max(v[2] for v in need.values()) / 1e6
    offsets = design.offset_gains(caps, gain=gain(300), cpar=cpar)
    out["L2 OTA's offset to the output, gain 300"] = offsets["ota_L2"]
    swing = design.grid_figures(design.count_rows([caps]))["swing"][0, [0, 1, 3]]
    out["largest internal swing over the output at the centre"] = float(swing.max())
    for name, doubled in (("both couplings doubled", ((1, 3), (3, 1))), ("c13 doubled", ((1, 3),))):
        br = {b: v * (2 if b in doubled else 1) for b, v in caps.branch.items()}
        out[f"selectivity with {name}, gain 300 (dB)"] = design.filter_figures(
            design.Caps(caps.ck, br, caps.cc), gain=gain(300), cpar=cpar)["selectivity_db"]
    return out


def lines(c):
    out = ["| case | ripple (dB) | peaks (dB) | valley (dB) |", "|---|---|---|---|"]
    for label, r in c.values():
        if isinstance(r, dict):
            peaks = ", ".join(f"{p:+.3f}" for p in r["peaks_db"])
            out.append(f"| {label} | {r['ripple_db']:.4f} | {peaks} | {r['valley_db']:+.3f} |")
        else:
            out.append(f"| {label} | none: {r} | | |")
    out += ["", "| cause | share (dB) |", "|---|---|"]
    out += [f"| {name} | {value:+.4f} |" for name, value in shares(c).items()]
    return out


def comparison_lines():
    earlier = design_figures(design.UNITS_EARLIER, design.cpar_of(design.UNITS_EARLIER))
    drawn = design_figures(design.UNITS, design.CPAR)
    out = ["| figure (charge model) | earlier counts | drawn counts |", "|---|---|---|"]
    out += [f"| {label} | {earlier[label]:.4g} | {drawn[label]:.4g} |" for label in earlier]
    return out


def main() -> int:
    print("\n".join(lines(cases()) + [""] + comparison_lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
