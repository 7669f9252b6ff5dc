"""Known answers of the design module and its charge model (design review R2, R5, R9, R10, R11)."""
import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from truldi import design as d
from truldi.figures import passband_ripple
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


@pytest.fixture(scope="module")
def uncorrected():
    """The ratios that the drawn counts were rounded from: no pre-distortion of the terminations."""
    return d.trimmed_design(corrected=False)


def test_trimmed_ideal_edges_and_rejection(trimmed):
    """Ideal charge model: -3 dB edges at the nominal frequencies, 0 dB at the centre. Rejection
    from |H(clock/10)|: the design review quotes 36.4 / 32.3 dB (R10); the trimmed charge model gives
    36.4 / 32.3 dB with its terminations pre-distorted (36.7 / 32.6 dB without), and at least 4 dB
    over the 28 dB row on either side."""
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


def test_earlier_counts_follow_their_ratios(uncorrected):
    """Each count of the earlier table is its ratio (terminations not pre-distorted) times its
    integrator's scale, within half a unit (catches a count typed into the wrong branch or a factor
    of 2)."""
    for (dst, src), u in d.UNITS_EARLIER.branch.items():
        scale = d.UNITS_EARLIER.ck[dst] / uncorrected.ck[dst]
        want = uncorrected.branch[(dst, src)] * scale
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


MISS_A100 = pytest.mark.xfail(strict=True, reason="listed miss (R13): with a buffer on each virtual "
                              "ground the residual error falls as 1/A and the bound holds from A = 200; "
                              "with the drawn virtual-ground parasitics at A = 100 f0 moves -0.17% (in) "
                              "and -0.15% (out), Q +1.7% and +1.5%")
MISS_A150 = pytest.mark.xfail(strict=True, reason="listed miss (R24): with the drawn virtual-ground "
                              "parasitics (0.22 to 0.28 Ck against the estimate of 0.12) resonator_out "
                              "at A = 150 reads f0 -0.098% and Q +1.03% against 1%; the bound holds from A = 200")


@pytest.mark.parametrize("res,a", [pytest.param("in", 100, marks=MISS_A100),
                                   pytest.param("out", 100, marks=MISS_A100),
                                   pytest.param("in", 150, marks=MISS_A100),
                                   pytest.param("out", 150, marks=MISS_A150), ("in", 200), ("out", 200), ("in", 300), ("out", 300),
                                   ("in", 1000), ("out", 1000), ("in", 1e5), ("out", 1e5)])
def test_compensated_resonator(res, a):
    """With the compensation and a unity-gain buffer: f0 within 0.1% and Q within 1% (R11) from
    A = 200, with the virtual-ground parasitic CPAR and each buffer's gate on its virtual ground
    (the whole buffer input node, R13)."""
    df0, dq = d.resonator_errors(d.UNITS, res, a, cpar=d.CPAR)
    assert abs(df0) < 0.1 and abs(dq) < 1.0, (df0, dq)


MISS_BUFFER_A100 = pytest.mark.xfail(strict=True, reason="listed miss (R24): with the drawn "
                                     "virtual-ground parasitics and the buffer's gain error of 0.32%, "
                                     "resonator_in at A = 100 reads Q +1.26% against 1.2%")


@pytest.mark.parametrize("res,a,fmax,qmax", [pytest.param("in", 100, 0.2, 1.2, marks=MISS_BUFFER_A100),
                                             ("out", 100, 0.2, 1.2), ("in", 200, 0.1, 1.0),
                                             ("out", 200, 0.1, 1.0), ("in", 1000, 0.02, 0.2),
                                             ("out", 1000, 0.02, 0.2)])
def test_compensated_resonator_real_buffer(res, a, fmax, qmax):
    """The buffer's gain error offsets part of the Q error that Cc leaves. With the buffer's worst
    measured gain error, 0.32% (buffer_loop, ss_hot), and at its budget of 0.7%: f0 within 0.1% and
    Q within 1% from A = 200 (the OTA's worst gain is about 290, ota_loop at ss_hot); at A = 100,
    f0 within 0.2% and Q within 1.2%."""
    for bg in (0.9968, 0.993):
        df0, dq = d.resonator_errors(d.UNITS, res, a, cpar=d.CPAR, buf_gain=bg)
        assert abs(df0) < fmax and abs(dq) < qmax, (bg, a, df0, dq)


@pytest.mark.xfail(strict=True, reason="listed miss (R13): the whole filter at A = 100 reads fc -0.19% "
                   "and bandwidth -2.1% with the compensation (bounds 0.1% and 1.5%); gain +0.01 dB is "
                   "within its bound")
def test_compensated_filter_at_a100():
    f = d.filter_figures(d.UNITS, gain=all_gain(100), cpar=d.CPAR)
    u = d.filter_figures(d.UNITS, gain=all_gain(100), cpar=d.CPAR, comp=False)
    assert abs(f["fc_err_pct"]) < 0.1 and abs(f["bw_err_pct"]) < 1.5 and abs(f["gain_db"]) < 0.2
    assert u["gain_db"] < -3.0            # about -4.0 dB without it


def test_compensated_filter_at_a200():
    f = d.filter_figures(d.UNITS, gain=all_gain(200), cpar=d.CPAR)
    u = d.filter_figures(d.UNITS, gain=all_gain(200), cpar=d.CPAR, comp=False)
    assert abs(f["fc_err_pct"]) < 0.1 and abs(f["bw_err_pct"]) < 1.5 and abs(f["gain_db"]) < 0.2
    assert u["gain_db"] < -1.5


def max_pole(a, **kw):
    return float(np.max(np.abs(d.build_net(d.UNITS, gain=all_gain(a), cpar=d.CPAR, **kw).poles())))


def test_stable_from_a_tenth_up():
    for a in np.logspace(-1, 7, 33):
        assert max_pole(a) < 1.0, a
        assert max_pole(a, comp=False) < 1.0, a


def test_stable_for_every_positive_gain():
    """R11: with a buffer on each virtual ground no gain leaves a pole outside the unit circle."""
    for a in np.logspace(-4, 7, 45):
        assert max_pole(a) < 1.0, a


@pytest.mark.parametrize("others", [285, 1e4])
def test_stable_with_any_set_of_saturated_otas(others):
    """R14: an OTA at a rail has a gain near zero. For every set of saturated OTAs (A = 0.01 or 1e-4)
    with the others at `others`, no pole lies outside the unit circle. A saturated integrator keeps
    its charge, a pole at 1 within 1e-6; the shared switched buffer of the earlier wiring gave
    |z| = 1.047 here (design review R14)."""
    for r in range(1, 5):
        for sat in itertools.combinations((1, 2, 3, 4), r):
            for low in (1e-2, 1e-4):
                g = {k: (low if k in sat else others) for k in (1, 2, 3, 4)}
                p = np.abs(d.build_net(d.UNITS, gain=g, cpar=d.CPAR).poles()).max()
                assert p <= 1.0 + 1e-6, (sat, low, p)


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
    """With the input capacitors resting on the buffers, the L2 OTA and the C2 buffer reach the output
    at about 1.47 each and the L2 buffer at about 0.47 (Cc of 213 units, the drawn parasitics); the
    input resonator's parts stay near 0 (these gains set the offset budget)."""
    g = d.offset_gains(d.UNITS, gain=all_gain(300), cpar=d.CPAR)
    assert g["ota_L2"] == pytest.approx(1.47, abs=0.05)
    assert g["bufc_out"] == pytest.approx(1.46, abs=0.05)
    assert g["bufl_out"] == pytest.approx(0.47, abs=0.05)
    for k in ("ota_L1", "ota_C1", "ota_C2", "bufl_in", "bufc_in"):
        assert abs(g[k]) < 0.05


# ---------------------------------------------------------------- planted fault 1 (R9)
@pytest.mark.parametrize("a", [100, 300, 1e4])
def test_both_couplings_doubled_are_caught(a):
    """Both coupling capacitors given twice their units: selectivity at most 26 dB, so the model's
    rejection row (28 dB) fails; one alone would give about 28.3 dB and pass (R9). At a gain of 300:
    23.40 and 28.29 dB."""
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
    if a == 300:
        assert f["selectivity_db"] == pytest.approx(23.40, abs=0.05)
        assert g["selectivity_db"] == pytest.approx(28.29, abs=0.05)


# ---------------------------------------------------------------- amplifier bandwidth (R3)
def test_required_bandwidth():
    """eq. 19c with the full 1 + k: the largest need is the C1 OTA in its hold phase, where Cc
    enters: 37.85 MHz at 4.65 MHz with the drawn virtual-ground parasitics (38.0 MHz on the earlier
    counts, 34.7 MHz there with the estimate of 0.12 Ck that came before the layout)."""
    req = d.required_bandwidth(d.UNITS)
    worst = max(v[2] for v in req.values())
    assert worst == pytest.approx(37.85e6, rel=2e-3)
    assert max(req, key=lambda k: req[k][2]) == "C1_ph2"
    for ph, onek, b in req.values():
        assert 1.0 < onek < 3.5
    assert worst > 4 * d.F_CLK_FAST


@pytest.mark.xfail(strict=True, reason="listed miss (R24): with the drawn virtual-ground parasitics "
                   "the C1 OTA's need in its hold phase is 37.8 MHz, 8.1 times the clock")
def test_required_bandwidth_within_eight_clocks():
    req = d.required_bandwidth(d.UNITS)
    assert max(v[2] for v in req.values()) < 8 * d.F_CLK_FAST


def test_design_phase_near_zero():
    assert abs(d.centre_phase_deg()) < 2.0


# ---------------------------------------------------------------- passband ripple and the drawn counts
EARLIER = d.UNITS_EARLIER
TABLES = pytest.mark.parametrize("caps", [EARLIER, d.UNITS], ids=["earlier", "drawn"])


@TABLES
def test_ldi_equations_are_the_charge_model(caps):
    f = np.linspace(430e3, 500e3, 15)
    net = d.build_net(caps, comp=False)
    ldi = d.ldi_magnitudes(d.count_rows([caps]), f)[0]
    for k in (1, 2, 3, 4):
        charge = np.abs(d.response(net, f, d.F_CLK_FAST, node=f"out{k}"))
        assert charge == pytest.approx(ldi[:, k - 1], rel=1e-4)
    with pytest.raises(ValueError):
        d.ldi_magnitudes(d.count_rows([caps]), f, termination="lossy")


@TABLES
def test_grid_figures_agree_with_the_charge_model(caps):
    g = d.grid_figures(d.count_rows([caps]))
    f = d.filter_figures(caps, comp=False)
    assert g["fc_err_pct"][0] == pytest.approx(f["fc_err_pct"], abs=1e-3)
    assert g["bw_err_pct"][0] == pytest.approx(f["bw_err_pct"], abs=1e-2)
    assert g["gain_db"][0] == pytest.approx(f["gain_db"], abs=1e-3)
    assert g["ripple_db"][0] == pytest.approx(d.filter_ripple(caps, comp=False)["ripple_db"], abs=1e-3)


def test_charge_model_ripple_known_answers(uncorrected, trimmed):
    """The earlier counts ripple by 0.376 dB (peaks +0.359 and +0.455 dB over +0.079 dB), the ratios
    they were rounded from by 0.188 dB, the ratios with pre-distorted terminations by 0.111 dB and the
    drawn counts by 0.076 dB (peaks +0.157 and +0.115 dB over +0.081 dB; doc/ripple.md)."""
    r = d.filter_ripple(EARLIER, comp=False)
    assert r["ripple_db"] == pytest.approx(0.3757, abs=1e-3)
    assert r["peaks_db"] == pytest.approx([0.3593, 0.4547], abs=1e-3)
    assert r["valley_db"] == pytest.approx(0.0790, abs=1e-3)
    assert d.filter_ripple(uncorrected, comp=False)["ripple_db"] == pytest.approx(0.1885, abs=1e-3)
    assert d.filter_ripple(trimmed, comp=False)["ripple_db"] == pytest.approx(0.1107, abs=1e-3)
    r = d.filter_ripple(d.UNITS, comp=False)
    assert r["ripple_db"] == pytest.approx(0.0756, abs=1e-3)
    assert r["peaks_db"] == pytest.approx([0.1569, 0.1150], abs=1e-3)
    assert r["valley_db"] == pytest.approx(0.0813, abs=1e-3)


def test_ideal_terminations_give_the_prototype_ripple(uncorrected):
    """With the bilinear term's cosine taken out of both terminations the ratios are the prototype
    read at the LDI frequency: 0.1 dB, equal peaks."""
    rows = d.count_rows([uncorrected])
    r = passband_ripple(lambda f: d.ldi_magnitudes(rows, f, termination="ideal")[0, :, 2], d.F_CLK_FAST,
                        np.linspace(305e3, 625e3, 1601))
    assert r["ripple_db"] == pytest.approx(0.1, abs=1e-4)
    assert r["peaks_db"][0] == pytest.approx(r["peaks_db"][1], abs=1e-4)


def test_drawn_counts_meet_the_ripple_budget():
    """The drawn counts meet every rounding budget, the ripple's among them (score 0.825, the gain's
    term); the earlier counts broke the ripple's (score 2.76)."""
    assert d.rounding_score(d.UNITS) <= 1.0
    assert d.rounding_score(EARLIER) == pytest.approx(2.757, abs=0.01)


def test_drawn_counts_design_figures():
    """Charge model with ideal amplifiers: centre +0.0013%, bandwidth -0.38%, gain +0.083 dB (the
    term nearest its budget), ripple 0.076 dB, selectivity 32.06 dB; each resonator's resonance
    -0.26% and +0.23% from clock/10; the slow mode the same."""
    f = d.filter_figures(d.UNITS, comp=False)
    assert f["fc_err_pct"] == pytest.approx(0.0013, abs=2e-3)
    assert f["bw_err_pct"] == pytest.approx(-0.379, abs=0.01)
    assert f["gain_db"] == pytest.approx(0.0825, abs=2e-3)
    assert f["selectivity_db"] == pytest.approx(32.06, abs=0.05)
    assert d.rounding_score(d.UNITS) == pytest.approx(0.825, abs=0.02)
    assert 100 * (d.resonator_pole(d.UNITS, "in")[0] - 1) == pytest.approx(-0.259, abs=0.01)
    assert 100 * (d.resonator_pole(d.UNITS, "out")[0] - 1) == pytest.approx(0.233, abs=0.01)
    slow = d.filter_figures(d.UNITS, fclk=d.F_CLK_SLOW, comp=False)
    for key in ("fc_err_pct", "bw_err_pct", "gain_db"):
        assert slow[key] == pytest.approx(f[key], abs=1e-4)
    slow_ripple = d.filter_ripple(d.UNITS, fclk=d.F_CLK_SLOW, comp=False)["ripple_db"]
    assert slow_ripple == pytest.approx(0.0756, abs=1e-3)


def test_drawn_counts_fit_their_arrays():
    totals = d.resonator_totals(d.count_rows([d.UNITS]), {k: np.array([v]) for k, v in d.UNITS.cc.items()})
    assert totals["in"][0] == 766 and totals["out"][0] == 686
    assert all(totals[res][0] <= d.ARRAY_UNITS[res] for res in d.RESONATORS)
    assert min(list(d.UNITS.branch.values()) + list(d.UNITS.cc.values())) >= d.MIN_UNITS
    assert all(126 <= c <= 176 for c in d.UNITS.ck.values())
    swing = d.grid_figures(d.count_rows([d.UNITS]))["swing"][0, [0, 1, 3]]
    assert np.all((swing >= d.SWING_BAND[0]) & (swing <= d.SWING_BAND[1]))


def test_drawn_counts_follow_the_ratios(trimmed):
    """Each count lies within 1.5 units of its pre-distorted ratio times its integrator's scale: the
    search moves a count by a unit or two, never by a factor."""
    for (dst, src), u in d.UNITS.branch.items():
        want = trimmed.branch[(dst, src)] * d.UNITS.ck[dst] / trimmed.ck[dst]
        assert abs(u - want) <= 1.5, (dst, src, u, want)


def test_drawn_counts_are_where_the_search_settles():
    """No change of one or two counts by one unit lowers the search's score, and each Cc is the
    compensation search's on the drawn wiring (truldi.parasitics)."""
    x = d.count_rows([d.UNITS])[0]
    y, score = d.descend(x)
    assert np.array_equal(y, x)
    assert score == pytest.approx(0.8266, abs=2e-3)
    for res in d.RESONATORS:
        assert d.best_cc(d.UNITS, res, cpar=d.CPAR)[0] == d.UNITS.cc[res]


def test_search_score_counts_each_broken_bound():
    """A count under MIN_UNITS, a Ck over its range and a resonator over its array each add to the
    score."""
    x = d.count_rows([d.UNITS])[0]
    base = d.search_score(x[None])[0]
    assert base < 1.0
    for i, value in ((7, 2), (0, 180), (2, 176)):
        y = x.copy()
        y[i] = value
        assert d.search_score(y[None])[0] > 10, (i, value)
