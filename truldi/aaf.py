"""The anti-aliasing prefilter `aaf`: its design values and its continuous-time response.

Architecture, "Beyond the specification", section 2; design review R17, R18, R21.

A switched-capacitor filter samples its input once a clock, so a tone at k fclk +- fc lands on the
passband with the passband's gain. The prefilter is a fourth-order lowpass ahead of the input branch
of resonator_in, two unity-gain Sallen-Key sections in cascade (section "a" with the higher Q first,
section "b" last, so that the amplifier that drives `ins` runs at unity gain with its whole loop gain
on the sampler's kick):

    in --R1--+--R2--+-- (+) amp --+-- out of the section
             |      |             |
             C1     C2            |   C1 from the middle node to the section's output,
             |      |             |   C2 from the amplifier's input to agnd
            out    agnd          (-) tied to out

    H(s) = 1 / (s^2 R1 R2 C1 C2 + s C2 (R1 + R2) + 1)
    w0 = 1 / sqrt(R1 R2 C1 C2),   Q = sqrt(R1 R2 C1 C2) / (C2 (R1 + R2))

With R1 = R2 = R, Q = sqrt(C1 / C2) / 2, so C1 / C2 = 4 Q^2.

Response: a Chebyshev lowpass of 0.02 dB ripple up to EDGE_OVER_FC fc (674.25 kHz in the fast
mode), unity gain at DC with the ripple above it; its -3 dB frequency is about 2.0 fc. The locked corners move R and C together (both high at ss,
both low at ff). In the kit, a res_high_po resistor and a 3 x 3 um cap_mim_m3_1 unit put RC at 1.37
of nominal at ss_hot and 0.71 at ff_cold (signoff sim of one resistor and one unit), wider than the
0.76 to 1.32 of design review R18, because the unit's edge moves its capacitance by +18% and -16%. A
Butterworth response at 1.9 fc then moves its gain at fc by 0.28 dB from tt to ss_hot, against a
budget of 0.3 dB. The Chebyshev response is flat within its ripple over that whole spread, so its gain
at fc moves by 0.02 dB, and the image fclk - fc is still 45.8 dB down at ff_cold (42.1 dB for the
Butterworth response). Its first section has Q 1.82.

The slow mode doubles every capacitor (a second, equal set switched in by `range`), which halves every
frequency: fc and the images halve with the clock, so both modes have the same figures at the same
ratios.

Drawn values (`DRAWN`, spice/aaf.sp). C2 of each section is within a unit of its ideal value at
R_OHM (24.6 and 99.5 units). R (R1 = R2, four res_high_po segments) and C1 were then set on the
transistor prefilter at tt, from its AC response, until each section's fitted f0 and Q matched the
design's. The amplifier's finite gain (a unity-gain follower adds s^2 R1 C1 / wT to the
denominator), the resistors' own capacitance and the estimated wire loads put the realised f0 13%
(section a) and 6% (section b) under that of the drawn values with ideal amplifiers. The fixed
parasitics weigh half as much against the doubled capacitors of the slow mode, which comes out
higher (section a 2.4% in f0 and 2.7% in Q, section b 0.2% and 2.6%), so the fast mode was set
2.2% low in f0, with Q on the design. `REALISED` holds both modes' fitted sections. The amplifier's
bandwidth tracks 1/(R C) over the corners (its constant-gm bias follows a res_high_po resistor,
and its compensation capacitor is a MIM unit), so the correction holds there too.

`response` gives the realised sections (or, with `values`, ideal sections of given R and C) scaled by
the corner's R and C. The source's 1 kOhm (the benches' rin) lies outside the realised response, which
runs from `in`; with `values` it adds to R1 of the first section (r_source).

Figures:
- images(fclk) = k fclk - fc and k fclk + fc for k = 1, 2, with fc = fclk / 10;
- alias_rejection_db = 20 log10(|H(fc)| / max |H(image)|), the worst image.
"""
from __future__ import annotations

import math

import numpy as np

FC_RATIO = 0.1                 # the filter's centre over the clock
F_CLK_FAST = 4.65e6
RIPPLE_DB = 0.02               # passband ripple of the Chebyshev response
EDGE_OVER_FC = 1.45            # its ripple band's edge over fc
F_EDGE_FAST = EDGE_OVER_FC * FC_RATIO * F_CLK_FAST       # 674.25 kHz
R_SOURCE = 1e3                 # the source's resistance at `in` (the benches' rin)
SECTIONS = ("a", "b")          # signal order: a (high Q) first, b drives ins


def chebyshev_sections(ripple_db: float = RIPPLE_DB, f_edge: float = F_EDGE_FAST) -> dict:
    """{section: (f0 in Hz, Q)} of a fourth-order Chebyshev lowpass; "a" is the pair of higher Q."""
    eps = math.sqrt(10 ** (ripple_db / 10) - 1)
    a = math.asinh(1 / eps) / 4
    out = {}
    for name, k in (("a", 1), ("b", 2)):
        theta = (2 * k - 1) * math.pi / 8
        pole = complex(-math.sinh(a) * math.sin(theta), math.cosh(a) * math.cos(theta))
        out[name] = (abs(pole) * f_edge, abs(pole) / (-2 * pole.real))
    return out


DESIGN = chebyshev_sections()
F0 = {k: v[0] for k, v in DESIGN.items()}   # 893.7 kHz, 690.8 kHz
Q = {k: v[1] for k, v in DESIGN.items()}    # 1.8222, 0.5834

# Ideal values, fast mode (R in Ohm, C in F): R1 = R2 = R, R C2 = 1 / (2 w0 Q), C1/C2 = 4 Q^2.
R_OHM = 100e3                  # the ideal design's resistors

# Kit figures at tt (signoff sim): one 3 x 3 um cap_mim_m3_1 unit; one res_high_po segment of
# W 0.69 um, R = head + slope * L (fitted to L = 40 and 60 um, exact at 8 um).
UNIT_F = 19.845e-15
SEGMENT_HEAD_OHM = 525.5
SEGMENT_OHM_PER_UM = 470.98
SEGMENTS = 4                   # each of R1 and R2

# Drawn values of spice/aaf.sp, fast mode: the slow mode adds an equal copy of C1 and of C2.
DRAWN = {
    "a": {"segment_um": 42.89, "c1_units": 370, "c2_units": 25},
    "b": {"segment_um": 48.87, "c1_units": 141, "c2_units": 100},
}
HOLD_UNITS = 50                # the hold capacitor at ins, 4.5 times the 11 sampled units
SAMPLED_UNITS = 11             # resonator_in's input capacitor c1in

# Sections of the transistor prefilter at tt, schematic, from its AC response from `in` (aaf_response,
# run C of doc/aaf.md): {rng: {section: (f0 in Hz, Q, DC gain)}}. The slow mode's f0 is given at the
# fast mode's scale (twice the real one).
REALISED = {
    0: {"a": (873.9e3, 1.8213, 0.9986), "b": (675.5e3, 0.5836, 0.9990)},
    1: {"a": (915.1e3, 1.8719, 0.9983), "b": (692.4e3, 0.5985, 0.9987)},
}

# The prefilter's parts at tt as the aaf_alias deck prints them after its tones (truldi.aafparts), for the
# model's nominal parameter file (python3 -m truldi.model params): run D of doc/model.md, tt, fast mode.
PARTS_TT = """\
aaf_parts segment_a_ohm 20725.9 segment_b_ohm 23542.3 unit_ff 19.845
aaf_follower rng 0 f_hz 4.185E+06 k 0.9653 -0.146991 z 148.66 338.994 y -1.04386E-07 6.60934E-07
aaf_follower rng 1 f_hz 2.0925E+06 k 0.977667 -0.136897 z 197.021 481.03 y -4.5158E-08 3.22744E-07
"""

# The prefilter's gain at fc from `in` to the sampled input, at tt, in each mode: the drawn prefilter,
# extracted (aaf_alias at tt on commit d5537a9, doc/aaf.md, "Layout"); aaf_gain_db is the spread
# from it. The schematic read -0.0318 and +0.0728 dB (run B of doc/aaf.md).
GAIN_TT_DB = {0: -0.0624, 1: 0.0074}


def segment_ohm(length_um: float) -> float:
    """Resistance at tt of one res_high_po segment of W 0.69 um."""
    return SEGMENT_HEAD_OHM + SEGMENT_OHM_PER_UM * length_um


def ideal_caps(section: str, r_ohm: float = R_OHM):
    """(C1, C2) in F of a section for equal resistors r_ohm, ideal amplifier, fast mode."""
    w0 = 2 * math.pi * F0[section]
    c2 = 1 / (2 * w0 * Q[section] * r_ohm)
    return 4 * Q[section] ** 2 * c2, c2


def ideal_values() -> dict:
    """{section: (R1, R2, C1, C2)} of the ideal design, fast mode."""
    return {k: (R_OHM, R_OHM) + ideal_caps(k) for k in SECTIONS}


def drawn_values() -> dict:
    """{section: (R1, R2, C1, C2)} of the drawn values at tt, fast mode."""
    out = {}
    for k in SECTIONS:
        r = SEGMENTS * segment_ohm(DRAWN[k]["segment_um"])
        out[k] = (r, r, DRAWN[k]["c1_units"] * UNIT_F, DRAWN[k]["c2_units"] * UNIT_F)
    return out


def section_response(s, r1, r2, c1, c2):
    """H(s) of one unity-gain Sallen-Key lowpass (ideal amplifier)."""
    return 1.0 / (s * s * r1 * r2 * c1 * c2 + s * c2 * (r1 + r2) + 1.0)


def second_order(s, f0, q, gain=1.0):
    """H(s) of a lowpass pair of poles at f0 (Hz) with quality q and DC gain `gain`."""
    w0 = 2 * math.pi * f0
    return gain / ((s / w0) ** 2 + s / (w0 * q) + 1.0)


def response(f, r_scale: float = 1.0, c_scale: float = 1.0, rng: int = 0,
             r_source: float = R_SOURCE, values: dict | None = None):
    """Complex H(j 2 pi f) of the whole prefilter.

    r_scale and c_scale multiply every resistor and capacitor (a corner's sheet resistance and
    capacitance against nominal); rng = 1 doubles every capacitor (the slow mode). values None: the
    realised sections (`REALISED`, from `in`; r_source does not apply). values {section: (R1, R2,
    C1, C2)} in Ohm and F, fast mode: ideal amplifiers, and r_source adds to R1 of the first section."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    h = np.ones_like(s)
    m = 2.0 if rng else 1.0
    if values is None:
        for k in SECTIONS:
            f0, q, gain = REALISED[1 if rng else 0][k]
            h = h * second_order(s, f0 / (m * r_scale * c_scale), q, gain)
        return h
    for i, k in enumerate(SECTIONS):
        r1, r2, c1, c2 = values[k]
        r1 = r1 * r_scale + (r_source if i == 0 else 0.0)
        r2 = r2 * r_scale
        h = h * section_response(s, r1, r2, c1 * c_scale * m, c2 * c_scale * m)
    return h


def images(fclk: float):
    """The image frequencies k fclk -+ fc for k = 1, 2 (Hz), in ascending order."""
    fc = FC_RATIO * fclk
    return [k * fclk + sg * fc for k in (1, 2) for sg in (-1, 1)]


def alias_rejection_db(hmag, fclk: float) -> float:
    """20 log10(|H(fc)| / |H(image)|) at the worst image, for a magnitude function hmag(f)."""
    fc = FC_RATIO * fclk
    worst = max(float(abs(hmag(f))) for f in images(fclk))
    if not worst > 0 or not abs(hmag(fc)) > 0:
        raise ValueError("zero gain at fc or at an image")
    return 20 * math.log10(float(abs(hmag(fc))) / worst)
