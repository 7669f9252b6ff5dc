"""The anti-aliasing prefilter `aaf`: its design values and its ideal continuous-time response.

Architecture, "Beyond the specification", section 2; design review R17, R18, R21.

A switched-capacitor filter samples its input once a clock, so a tone at k fclk +- fc lands on the
passband with the passband's gain. The prefilter is a fourth-order Butterworth lowpass ahead of the
input branch of resonator_in, two unity-gain Sallen-Key sections in cascade (section "a" with the
higher Q first, section "b" last, so that the amplifier that drives `ins` runs at unity gain with its
whole loop gain on the sampler's kick):

    in --R1--+--R2--+-- (+) amp --+-- out of the section
             |      |             |
             C1     C2            |   C1 from the middle node to the section's output,
             |      |             |   C2 from the amplifier's input to agnd
            out    agnd          (-) tied to out

    H(s) = 1 / (s^2 R1 R2 C1 C2 + s C2 (R1 + R2) + 1)
    w0 = 1 / sqrt(R1 R2 C1 C2),   Q = sqrt(R1 R2 C1 C2) / (C2 (R1 + R2))

With R1 = R2 = R, Q = sqrt(C1 / C2) / 2, so C1 / C2 = 4 Q^2; the Butterworth Q's of the fourth order
are 1 / (2 cos(pi/8)) = 0.5412 and 1 / (2 cos(3 pi/8)) = 1.3066.

Cutoff (R18): nominal 1.9 fc, 883.5 kHz in the fast mode. The locked corners move R and C together
(both high at ss, both low at ff), so RC spans about 0.76 to 1.3 of nominal; at 1.9 fc the droop at
fc moves by about 0.2 dB from tt to ss_hot and the image fclk - fc is still about 43 dB down at
ff_cold. The slow mode doubles every capacitor (a second, equal set switched in by `range`), which
halves the cutoff to 441.75 kHz: fc and the images halve with the clock, so both modes have the same
figures at the same ratios.

The source's 1 kOhm (the benches' rin) adds to R1 of section a; `response` takes it as r_source.

Figures:
- images(fclk) = k fclk - fc and k fclk + fc for k = 1, 2, with fc = fclk / 10;
- alias_rejection_db = 20 log10(|H(fc)| / max |H(image)|), the worst image.
"""
from __future__ import annotations

import math

import numpy as np

FC_RATIO = 0.1                 # the filter's centre over the clock
CUTOFF_OVER_FC = 1.9           # design review R18
F_CLK_FAST = 4.65e6
F_CUTOFF_FAST = CUTOFF_OVER_FC * FC_RATIO * F_CLK_FAST   # 883.5 kHz
R_SOURCE = 1e3                 # the source's resistance at `in` (the benches' rin)

Q = {"a": 1 / (2 * math.cos(3 * math.pi / 8)),   # 1.3066
     "b": 1 / (2 * math.cos(math.pi / 8))}         # 0.5412
SECTIONS = ("a", "b")          # signal order: a (high Q) first, b drives ins

# Ideal values, fast mode (R in Ohm, C in F): R1 = R2 = R, sqrt(C1 C2) = 1 / (w0 R), C1/C2 = 4 Q^2.
R_OHM = 100e3                  # each resistor: noise under 2% of the filter's in the band (R21), a
                               # 100 kOhm input load, capacitors of 0.7 to 4.7 pF


def ideal_caps(section: str, r_ohm: float = R_OHM, f_cut: float = F_CUTOFF_FAST):
    """(C1, C2) in F of a section for equal resistors r_ohm and cutoff f_cut."""
    w0 = 2 * math.pi * f_cut
    root = 1 / (w0 * r_ohm)                   # sqrt(C1 C2)
    ratio = 4 * Q[section] ** 2               # C1 / C2
    return root * math.sqrt(ratio), root / math.sqrt(ratio)


def section_response(s, r1, r2, c1, c2):
    """H(s) of one unity-gain Sallen-Key lowpass (ideal amplifier)."""
    return 1.0 / (s * s * r1 * r2 * c1 * c2 + s * c2 * (r1 + r2) + 1.0)


def response(f, r_scale: float = 1.0, c_scale: float = 1.0, rng: int = 0,
             r_source: float = R_SOURCE, values: dict | None = None):
    """Complex H(j 2 pi f) of the whole prefilter with ideal amplifiers.

    r_scale and c_scale multiply every resistor and capacitor (a corner's sheet resistance and
    capacitance against nominal); rng = 1 doubles every capacitor (the slow mode); r_source adds to
    R1 of the first section. values: {section: (R1, R2, C1, C2)} in Ohm and F, fast mode; default the
    ideal design."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    vals = values or {k: (R_OHM, R_OHM) + ideal_caps(k) for k in SECTIONS}
    h = np.ones_like(s)
    for i, k in enumerate(SECTIONS):
        r1, r2, c1, c2 = vals[k]
        r1 = r1 * r_scale + (r_source if i == 0 else 0.0)
        r2 = r2 * r_scale
        m = c_scale * (2.0 if rng else 1.0)
        h = h * section_response(s, r1, r2, c1 * m, c2 * m)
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
