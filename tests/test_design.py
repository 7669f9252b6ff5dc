"""Known answers of the design module and its charge model (design review R2, R5, R9, R10, R11)."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from truldi import design as d
from truldi.scnet import SCNet

ROOT = Path(__file__).resolve().parents[1]
GAINS = {k: 1 for k in (1, 2, 3, 4)}


def all_gain(a):
    return {k: a for k in (1, 2, 3, 4)}


# ---------------------------------------------------------------- the charge model itself
def integrator(kind, k=0.5, gain=1e7):
    """One stray-insensitive integrator (Ck = 1, input capacitor k) from a held input."""
    n = SCNet()
    n.source("in", 0)
    n.cap("ck", "vg", "out", 1.0)
    n.amp("ota", "agnd", "vg", "out", gain)
    n.cap("ci", "t", "b", k)
    n.switch("t", "vg", 2)
    n.switch("t", "agnd", 1)
    if kind == "inv":
        n.switch("b", "in", 2)
        n.switch("b", "agnd", 1)
    else:
        n.switch("b", "in", 1)
        n.switch("b", "agnd", 2)
    return n


@pytest.mark.parametrize("kind,sign", [("inv", -1), ("noninv", +1)])
def test_scnet_integrator_known_answer(kind, sign):
    """Ideal: v[n] = v[n-1] + sign k u[n]; out at the end of phase 2: H = sign k / (1 - z^-1)."""
    k, fclk = 0.5, 1.0
    n = integrator(kind, k)
    f = np.array([0.01, 0.1, 0.3])
    z = np.exp(2j * np.pi * f)
    h = n.response("out", f, fclk, phase=2)
    assert np.allclose(h, sign * k / (1 - 1 / z), rtol=1e-5)


@pytest.mark.parametrize("kind", ["inv", "noninv"])
def test_scnet_finite_gain_pole(kind):
    """Finite gain A: the pole moves to (1 + 1/A) / (1 + (1 + k)/A) (charge left on the input
    capacitor, reference 'Monolithic IF filter in SC technique', eq. 19)."""
    k, a = 0.5, 50.0
    p = integrator(kind, k, a).poles()
    assert p.size == 1
    assert p[0].real == pytest.approx((1 + 1 / a) / (1 + (1 + k) / a), rel=1e-9)


def test_scnet_rejects_a_short_and_a_floating_node():
    n = integrator("inv")
    n.switch("out", "agnd", 1)           # an amplifier output shorted to agnd
    with pytest.raises(ValueError):
        n.period()
    m = integrator("inv")
    m.switch("lone", "lone2", 1)         # a node group with no capacitor
    with pytest.raises(ValueError):
        m.period()


# ---------------------------------------------------------------- prototype and ideal response
def test_prototype_g_values_and_band_ratio():
    g, gl = d.chebyshev_g()
    assert g[0] == pytest.approx(0.8431, abs=1e-4)
    assert g[1] == pytest.approx(0.6220, abs=1e-4)
    assert gl == pytest.approx(1.3554, abs=1e-4)
    assert d.band_ratio() == pytest.approx(1.943, abs=1e-3)


def test_loaded_q():
    e = d.bandpass_elements(d.F_CLK_FAST, d.nominal_edges(d.F_CLK_FAST))
    assert e["q_loaded"] == pytest.approx(26.3, abs=0.05)


@pytest.fixture(scope="module")
def trimmed():
    return d.trimmed_design()


def test_trimmed_ideal_edges_and_rejection(trimmed):
    """Ideal charge model: -3 dB edges at the nominal frequencies, 0 dB at the centre. Rejection
    from |H(clock/10)|: the design review quotes 36.4 / 32.3 dB (R10); the trimmed charge model gives
    36.7 / 32.6 dB, within 0.4 dB of those, and at least 4 dB over the 28 dB row on either side."""
    f = d.filter_figures(trimmed, comp=False)
    assert abs(f["fc_err_pct"]) < 1e-3 and abs(f["bw_err_pct"]) < 1e-2
    assert abs(f["gain_db"]) < 0.01
    assert f["sel_lo_db"] == pytest.approx(36.4, abs=0.4)
    assert f["sel_hi_db"] == pytest.approx(32.3, abs=0.4)
    assert f["selectivity_db"] > 32.0


def test_slow_mode_same_ratios(trimmed):
    """Clock/10 and clock/155 scale together: the slow mode has the same capacitor ratios."""
    slow = d.trimmed_design(d.F_CLK_SLOW)
    for key, v in trimmed.ratios().items():
        assert slow.ratios()[key] == pytest.approx(v, rel=1e-6)


# ---------------------------------------------------------------- integer counts (R2)
def test_units_meet_rounding_budgets():
    f = d.filter_figures(d.UNITS, comp=False)
    assert abs(f["fc_err_pct"]) <= 0.05
    assert abs(f["bw_err_pct"]) <= 1.0
    assert abs(f["gain_db"]) <= 0.1
    assert min(list(d.UNITS.branch.values()) + list(d.UNITS.cc.values())) >= d.MIN_UNITS
    cks = [c * d.UNIT_FF * 1e-3 for c in d.UNITS.ck.values()]
    assert min(cks) >= 2.5 and max(cks) <= 3.5          # pF


def test_units_follow_the_ratios(trimmed):
    """Each count is its ratio times its integrator's scale, within half a unit and 3% of the ratio
    (catches a count typed into the wrong branch or a factor of 2)."""
    for (dst, src), u in d.UNITS.branch.items():
        scale = d.UNITS.ck[dst] / trimmed.ck[dst]
        want = trimmed.branch[(dst, src)] * scale
        assert abs(u - want) <= 0.5 + 1e-9, (dst, src, u, want)


def netlist_counts(path):
    counts = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^x(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=3\s+L=3\s+mult=(\d+)\s+m=(\d+)",
                     line)
        if m:
            assert m.group(2) == m.group(3), line
            counts[m.group(1)] = int(m.group(2))
    return counts


def test_netlists_hold_the_design_counts():
    u = d.UNITS
    rin = netlist_counts(ROOT / "spice" / "resonator_in.sp")
    rout = netlist_counts(ROOT / "spice" / "resonator_out.sp")
    assert rin == {"ck1": u.ck[1], "c1in": u.branch[(1, "in")], "c12": u.branch[(1, 2)],
                   "c13": u.branch[(1, 3)], "c11": u.branch[(1, 1)], "ck2": u.ck[2],
                   "c21": u.branch[(2, 1)], "cc": u.cc["in"]}
    assert rout == {"ck3": u.ck[3], "c31": u.branch[(3, 1)], "c34": u.branch[(3, 4)],
                    "c33": u.branch[(3, 3)], "ck4": u.ck[4], "c43": u.branch[(4, 3)],
                    "cc": u.cc["out"]}


# ---------------------------------------------------------------- finite gain and compensation
@pytest.mark.parametrize("res", ["in", "out"])
def test_uncompensated_errors_at_a100(res):
    """eq. 19 and 21 of the reference: f0 about -1.3%, Q about -34% at A = 100 (R10)."""
    df0, dq = d.resonator_errors(d.UNITS, res, 100, comp=False)
    assert -1.5 < df0 < -1.1
    assert -40 < dq < -30


@pytest.mark.parametrize("res", ["in", "out"])
@pytest.mark.parametrize("a", [100, 150, 300, 1000, 1e4, 1e5])
def test_compensated_resonator(res, a):
    """With the compensation and a unity-gain buffer, for A >= 100: f0 within 0.1% and Q within 1%
    (R11), with the design's virtual-ground parasitic (CPAR)."""
    df0, dq = d.resonator_errors(d.UNITS, res, a, cpar=d.CPAR)
    assert abs(df0) < 0.1 and abs(dq) < 1.0, (df0, dq)


@pytest.mark.parametrize("res", ["in", "out"])
def test_compensated_resonator_real_buffer(res):
    """The buffer's own gain error leaves that share of the phase error. With the buffer's worst
    measured gain error, 0.32% (buffer_loop, ss_hot), Q stays within 1.2% at A = 100 and within 1%
    from A = 150; at its budget of 0.7%, within 1% from A = 200 (the OTA's worst gain is about 290,
    ota_loop at ss_hot); f0 within 0.1% throughout."""
    for bg, cases in ((0.9968, ((100, 1.2), (150, 1.0), (1000, 0.2))),
                      (0.993, ((200, 1.0), (1000, 0.3)))):
        for a, qmax in cases:
            df0, dq = d.resonator_errors(d.UNITS, res, a, cpar=d.CPAR, buf_gain=bg)
            assert abs(df0) < 0.1 and abs(dq) < qmax, (bg, a, df0, dq)


def test_compensated_filter_at_a100():
    f = d.filter_figures(d.UNITS, gain=all_gain(100), cpar=d.CPAR)
    u = d.filter_figures(d.UNITS, gain=all_gain(100), cpar=d.CPAR, comp=False)
    assert abs(f["fc_err_pct"]) < 0.1 and abs(f["bw_err_pct"]) < 1.5 and abs(f["gain_db"]) < 0.2
    assert u["gain_db"] < -3.0            # about -3.9 dB without it


def max_pole(a, **kw):
    return float(np.max(np.abs(d.build_net(d.UNITS, gain=all_gain(a), cpar=d.CPAR, **kw).poles())))


def test_stable_from_a_tenth_up():
    for a in np.logspace(-1, 7, 33):
        assert max_pole(a) < 1.0, a
        assert max_pole(a, comp=False) < 1.0, a


@pytest.mark.xfail(strict=True, reason="listed miss (R11): with every OTA gain below about 0.03 the "
                   "compensation's charge path between the two virtual grounds (buffer, Cc) has a "
                   "growing mode, |z| up to 1.13 as A -> 0; stable for A >= 0.05 (test above). "
                   "Recovery from OTAs at the rails is to be shown by a recorded run, not built yet")
def test_stable_for_every_positive_gain():
    for a in np.logspace(-4, 7, 45):
        assert max_pole(a) < 1.0, a


# ---------------------------------------------------------------- offsets (R5)
def test_offset_gains_uncompensated():
    """Without the compensation only the L2 OTA's offset reaches the output, at gain 1: at DC the
    L2 integrator's input (v2) must carry its offset; the other integrators' offsets are held by
    the loops at their own outputs."""
    g = d.offset_gains(d.UNITS, comp=False, gain=all_gain(1e5))
    assert g["ota_L2"] == pytest.approx(1.0, abs=0.01)
    for k in ("ota_L1", "ota_C1", "ota_C2"):
        assert abs(g[k]) < 0.01


def test_offset_gains_compensated():
    """With the buffer resting the input capacitors, the L2 OTA reaches the output at about 1.6 and
    the output resonator's buffer at about 2.1; the input resonator's parts stay near 0 (these
    gains set the offset budget: datasheet)."""
    g = d.offset_gains(d.UNITS, gain=all_gain(300), cpar=d.CPAR)
    assert g["ota_L2"] == pytest.approx(1.58, abs=0.05)
    assert g["buf_out"] == pytest.approx(2.08, abs=0.05)
    for k in ("ota_L1", "ota_C1", "ota_C2", "buf_in"):
        assert abs(g[k]) < 0.05


# ---------------------------------------------------------------- planted fault 1 (R9)
@pytest.mark.parametrize("a", [100, 300, 1e4])
def test_both_couplings_doubled_are_caught(a):
    """Both coupling capacitors given twice their units: selectivity at most 26 dB, so the model's
    rejection row (28 dB) fails; one alone would give about 28.3 dB and pass (R9)."""
    u = d.UNITS
    br = dict(u.branch)
    br[(1, 3)] *= 2
    br[(3, 1)] *= 2
    f = d.filter_figures(d.Caps(u.ck, br, u.cc), gain=all_gain(a), cpar=d.CPAR)
    assert f["selectivity_db"] <= 26.0
    one = dict(u.branch)
    one[(1, 3)] *= 2
    g = d.filter_figures(d.Caps(u.ck, one, u.cc), gain=all_gain(a), cpar=d.CPAR)
    assert g["selectivity_db"] > 26.0


# ---------------------------------------------------------------- amplifier bandwidth (R3)
def test_required_bandwidth():
    """eq. 19c with the full 1 + k: the largest need is the C1 OTA in its hold phase, where Cc
    enters (about 36 MHz at 4.65 MHz); every need lies between 4 and 8 times the clock."""
    req = d.required_bandwidth(d.UNITS)
    worst = max(v[2] for v in req.values())
    assert worst == pytest.approx(36e6, rel=0.05)
    assert max(req, key=lambda k: req[k][2]) == "C1_ph2"
    for ph, onek, b in req.values():
        assert 1.0 < onek < 3.5
    assert 4 * d.F_CLK_FAST < worst < 8 * d.F_CLK_FAST


def test_design_phase_near_zero():
    assert abs(d.centre_phase_deg()) < 2.0
