"""Known answers of truldi.ripple, the figures of doc/ripple.md (charge model, ideal amplifiers unless
a case says otherwise)."""
import pytest

from truldi import design, ripple

KNOWN = {"ratios": 0.1885, "untrimmed": 0.1884, "ideal_terms": 0.1000, "corrected": 0.1107,
         "comp_cpar": 0.1885, "comp_a300": 0.1883, "comp_a300_buffer": 0.1860, "no_comp_a1000": 0.1091,
         "earlier": 0.3757, "earlier_ideal_terms": 0.2519, "earlier_a300": 0.3784, "drawn": 0.0756,
         "drawn_a300": 0.0780, "drawn_a100": 0.0830}


@pytest.fixture(scope="module")
def cases():
    return ripple.cases()


def test_each_case_known_answer(cases):
    for key, want in KNOWN.items():
        assert cases[key][1]["ripple_db"] == pytest.approx(want, abs=5e-4), key


def test_losses_leave_one_peak(cases):
    """Without the compensation at a gain of 300 the losses round the passband into one peak, and the
    case says so instead of giving a figure."""
    assert "1 peak" in cases["no_comp_a300"][1]


def test_shares(cases):
    """The bilinear terminations make the whole of the ratios' 0.0885 dB over the prototype (0.0777 dB
    from their value at the centre, 0.0107 dB from their slope); the LDI mapping, the trimming, the
    compensation network and CPAR each under 0.0001 dB; the rounding adds 0.187 dB."""
    s = ripple.shares(cases)
    assert s["excess of the ratios over 0.1 dB"] == pytest.approx(0.0885, abs=5e-4)
    assert s["bilinear terminations, their value at the centre"] == pytest.approx(0.0777, abs=5e-4)
    assert s["bilinear terminations, their slope across the band"] == pytest.approx(0.0107, abs=5e-4)
    for key in ("LDI mapping with its prewarping", "edge trimming",
                "compensation network and CPAR, ideal gain"):
        assert abs(s[key]) < 1e-4, key
    assert s["rounding to the earlier counts"] == pytest.approx(0.1872, abs=5e-4)


def test_lines_give_every_case(cases):
    text = "\n".join(ripple.lines(cases))
    for label, _ in cases.values():
        assert f"| {label} |" in text, label
    assert "| earlier counts (UNITS_EARLIER) | 0.3757 | +0.359, +0.455 | +0.079 |" in text
    assert "| drawn counts (UNITS) | 0.0756 | +0.157, +0.115 | +0.081 |" in text


def test_design_figures_of_both_tables():
    """The earlier counts against the drawn: the ripple falls from 0.376 to 0.076 dB, the selectivity
    from 32.77 to 32.06 dB, the bandwidth error from +0.79% to -0.38%; the gain stays near +0.08 dB."""
    earlier = ripple.design_figures(design.UNITS_EARLIER, design.cpar_of(design.UNITS_EARLIER))
    drawn = ripple.design_figures(design.UNITS, design.CPAR)
    assert earlier.keys() == drawn.keys()
    for key, a, b in (("ripple, ideal amplifiers (dB)", 0.3757, 0.0756),
                      ("selectivity at +-100 kHz (dB)", 32.77, 32.06),
                      ("-3 dB bandwidth error (%)", 0.787, -0.379),
                      ("gain at the centre (dB)", 0.0804, 0.0825),
                      ("resonator_in, resonance from clock/10 (%)", -0.536, -0.259),
                      ("whole filter at a gain of 200, bandwidth error (%)", -0.005, -1.248),
                      ("selectivity with both couplings doubled, gain 300 (dB)", 23.57, 23.40)):
        assert earlier[key] == pytest.approx(a, abs=5e-3), key
        assert drawn[key] == pytest.approx(b, abs=5e-3), key
    assert len(ripple.comparison_lines()) == 2 + len(drawn)
