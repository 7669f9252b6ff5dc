"""Known-answer tests of truldi.fit, the pulse fit of the filter benches (design review R1).

The true filter H0 is scipy.signal.cheby1(2, 0.1 dB, ripple band, 'bandpass', fs=fclk): a fourth-order
0.1 dB Chebyshev bandpass (bilinear, prewarped by scipy) whose ripple band is 30 kHz / 1.943 wide,
geometrically centred on fclk/10, so that its -3 dB band is about 30 kHz (architecture, "Signal
path": the -3 dB band is 1.943 times the ripple band). Its figures come from truldi.figures on H0.

Synthetic runs (`write_run`) follow what the deck writes: an ngspice wrdata file (header
` time vin vout vagnd vp1 vp2`, numbers as %.8e) at uneven time points; vp1 and vp2 are
non-overlapping phases 0 to 1.8 V at fclk = 4.65 MHz with 10 ns non-overlap and 1 ns edges; vagnd is
0.9 V. The input is sampled on p1 and the output on p2: vin ramps to u[n] in 1 ns from the falling
crossing of p1 in clock n-1 (right after the sample of u[n-1]) and holds through p1's fall in clock n;
vout moves
to y[n] by a ramp during p2 of clock n (from 6 ns to 40 ns after its rise) and holds until p2 of clock
n+1. After each sample (the falling crossing of p1 for vin, of p2 for vout) the node takes a 20 mV
triangular kick 2 ns long, as switch charge injection would, so that a sample taken after the edge
reads wrong. u is a 0.5 V one-sample pulse at n = 16 (of 400), y = lfilter(H0, u) + a 3 mV offset.

The second-order cases (--order 2, the resonator bench) use one resonator R(err, q): a pole pair
p = r exp(j theta) with theta = 2 pi (1 + err/100) / 10 and r = exp(-theta / 2q), so that the fit's
fc_err_pct must read err and q_pole must read q, and a numerator 0.02 (z^-1 - z^-2), a response
of about 10 mV peak to the same pulse.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import butter, cheby1, lfilter

from truldi.figures import figures
from truldi import fit
from truldi.fit import OFFSET_SAMPLES

ROOT = Path(__file__).resolve().parents[1]
FCLK = 4.65e6
N = 400
VAGND = 0.9
OFFSET = 3e-3


def h0(shift: float = 1.0):
    """The true filter H0; with shift != 1, H0 with each pole rotated to `shift` times its angle."""
    f0, rb = FCLK / 10, 30e3 / 1.943
    lo = (-rb + np.sqrt(rb ** 2 + 4 * f0 ** 2)) / 2
    b, a = cheby1(2, 0.1, [lo, lo + rb], btype="bandpass", fs=FCLK)
    if shift != 1.0:
        p = np.roots(a)
        a = np.real(np.poly(np.abs(p) * np.exp(1j * shift * np.angle(p))))
    return b, a


def resonator(err_pct: float, q: float):
    """The second-order case R(err, q) of the module docstring."""
    theta = 2 * np.pi * (1 + err_pct / 100) / 10
    r = np.exp(-theta / (2 * q))
    return 0.02 * np.array([0.0, 1.0, -1.0]), np.array([1.0, -2 * r * np.cos(theta), r * r])


def pulse():
    u = np.zeros(N)
    u[16] = 0.5
    return u


def response(b, a, offset=OFFSET, transient=0.0, seed=1):
    """y = lfilter(b, a, pulse) + offset, plus a free response of the poles `transient` times the
    pulse response's peak (from a random initial state)."""
    y = lfilter(b, a, pulse())
    if transient:
        zi = np.random.default_rng(seed).standard_normal(len(a) - 1)
        free = lfilter([1.0], a, np.zeros(N), zi=zi)[0]
        y = y + free * transient * np.max(np.abs(y)) / np.max(np.abs(free))
    return y + offset


def write_run(path: Path, u, y, swap=False, invert=False, fclk=FCLK, vout=None):
    """Write a synthetic wrdata file of the bench (see the module docstring)."""
    T, nov, edge = 1 / fclk, 10e-9, 1e-9
    n = np.arange(len(u))
    p1r, p1f = n * T + nov / 2, n * T + T / 2 - nov / 2 - edge
    p2r, p2f = n * T + T / 2 + nov / 2, (n + 1) * T - nov / 2 - edge

    def phase(rise, fall):
        t = np.ravel(np.column_stack([rise, rise + edge, fall, fall + edge]))
        v = np.tile([0.0, 1.8, 1.8, 0.0], len(rise))
        return t, v

    def steps(values, tchange, dt):
        """Piecewise-constant values[k] from tchange[k] + dt, ramped from values[k-1] over dt."""
        t = np.ravel(np.column_stack([tchange, tchange + dt]))
        v = np.ravel(np.column_stack([np.r_[values[0], values[:-1]], values]))
        return t, v

    sig = {"vp1": phase(p1r, p1f), "vp2": phase(p2r, p2f),
           "vin": steps(VAGND + np.asarray(u), np.r_[0.0, p1f[:-1] + edge / 2], edge),
           "vout": steps(VAGND + (-1 if invert else 1) * np.asarray(y), p2r + 6e-9, 34e-9)}
    tend = len(u) * T
    grid = np.linspace(0, tend, 8 * len(u) + 1)
    kicks = {"vin": p1f + edge / 2, "vout": p2f + edge / 2}   # each phase's falling crossing
    kt = np.concatenate([k + dt for k in kicks.values() for dt in (0, 1e-9, 2e-9)])
    t = np.unique(np.round(np.concatenate([grid, kt] + [s[0] for s in sig.values()]), 13))
    t = t[(t >= 0) & (t <= tend)]
    cols = {k: np.interp(t, *s) for k, s in sig.items()}
    for k, tk in kicks.items():  # switch charge injection: a 20 mV, 2 ns kick after each sample
        j = np.clip(np.searchsorted(tk, t, side="right") - 1, 0, None)
        age = t - tk[j]
        cols[k] += np.where((age >= 0) & (age < 2e-9), 20e-3 * (1 - np.abs(age - 1e-9) / 1e-9), 0)
    if vout is not None:
        cols["vout"] = np.full(t.size, vout)
    if swap:
        cols["vp1"], cols["vp2"] = cols["vp2"], cols["vp1"]
    data = np.column_stack([t, cols["vin"], cols["vout"], np.full(t.size, VAGND),
                            cols["vp1"], cols["vp2"]])
    with open(path, "w") as fh:
        fh.write("".join(f" {k:<15}" for k in ("time", "vin", "vout", "vagnd", "vp1", "vp2")) + "\n")
        for row in data:
            fh.write("".join(f" {x: .8e} " for x in row) + "\n")
    return path


def run_cli(tmp_path, *args, file=None, fclk=FCLK, phases=("p1", "p2")):
    """Run the post script as the bench does; returns (exit status, {figure: value}, stdout)."""
    cmd = [sys.executable, "-m", "truldi.fit"] + ([str(file)] if file else [])
    cmd += ["--fclk", str(fclk), "--in-phase", phases[0], "--out-phase", phases[1], *args]
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figs = {}
    for line in p.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            figs[name] = float(value)
    return p.returncode, figs, p.stdout + p.stderr


FIGS = ("fc_err_pct", "bw_err_pct", "gain_db", "selectivity_db", "offset_mv", "fit_residual_pct")


def check_matches(figs, ref, fc_tol):
    assert figs["fc_hz"] / ref["fc_hz"] - 1 == pytest.approx(0, abs=fc_tol)
    assert figs["fc_err_pct"] == pytest.approx(ref["fc_err_pct"], abs=100 * fc_tol * 1.01)
    assert figs["bw_hz"] / ref["bw_hz"] - 1 == pytest.approx(0, abs=1e-3)
    assert figs["gain_db"] == pytest.approx(ref["gain_db"], abs=0.01)
    assert figs["selectivity_db"] == pytest.approx(ref["selectivity_db"], abs=0.01)


@pytest.fixture
def base(tmp_path):
    b, a = h0()
    write_run(tmp_path / "samples.txt", pulse(), response(b, a))
    rc, figs, out = run_cli(tmp_path)
    assert rc == 0, out
    return figs, figures(b, a, FCLK)


def test_h0_premise():
    """H0 is what the cases claim: centre near fclk/10, about 30 kHz wide, a peak near 9 mV."""
    f = figures(*h0(), FCLK)
    assert abs(f["fc_err_pct"]) < 0.05 and abs(f["bw_err_pct"]) < 1
    assert 5e-3 < np.max(np.abs(lfilter(*h0(), pulse()))) < 15e-3


def test_recovers_h0(base):
    figs, ref = base
    assert set(FIGS) <= set(figs)
    check_matches(figs, ref, 2e-4)
    assert figs["fit_residual_pct"] < 0.01
    assert figs["polarity"] == 1


def chebyshev(ripple_db):
    """H0's band with another ripple: scipy's 4th-order Chebyshev bandpass of `ripple_db`."""
    f0, rb = FCLK / 10, 30e3 / 1.943
    lo = (-rb + np.sqrt(rb ** 2 + 4 * f0 ** 2)) / 2
    return cheby1(2, ripple_db, [lo, lo + rb], btype="bandpass", fs=FCLK)


@pytest.mark.parametrize("ripple_db", [0.1, 0.5])
def test_ripple_known_answer(tmp_path, ripple_db):
    """--ripple: H0 reads its 0.1 dB, the 0.5 dB Chebyshev its 0.5 dB (within 0.005 dB, so a
    factor of 2 or the gain read in place of the ripple shows); without --ripple there is no such
    line, and the other figures are those of the run without it."""
    b, a = chebyshev(ripple_db)
    write_run(tmp_path / "samples.txt", pulse(), response(b, a))
    rc, figs, out = run_cli(tmp_path, "--ripple")
    assert rc == 0, out
    assert figs["ripple_db"] == pytest.approx(ripple_db, abs=5e-3)
    rc, plain, out = run_cli(tmp_path)
    assert rc == 0, out
    assert "ripple_db" not in plain
    assert {k: v for k, v in figs.items() if k != "ripple_db"} == plain


def test_ripple_fails_without_two_peaks_or_at_order_2(tmp_path):
    """A Butterworth bandpass has one peak: with --ripple no figure and exit 1; --ripple at order 2
    (one resonator) is refused."""
    f0 = FCLK / 10
    b, a = butter(2, [f0 - 15e3, f0 + 15e3], btype="bandpass", fs=FCLK)
    write_run(tmp_path / "samples.txt", pulse(), response(b, a))
    rc, figs, out = run_cli(tmp_path, "--ripple")
    assert rc == 1 and not figs and "peak" in out, out
    write_run(tmp_path / "samples.txt", pulse(), response(*resonator(0.4, 25.0)))
    rc, figs, out = run_cli(tmp_path, "--order", "2", "--ripple")
    assert rc == 1 and not figs and "--order 4" in out, out


def test_offset_and_its_sign(tmp_path, base):
    assert base[0]["offset_mv"] == pytest.approx(3.0, abs=0.1)
    b, a = h0()
    write_run(tmp_path / "neg.txt", pulse(), response(b, a, offset=-OFFSET))
    rc, figs, out = run_cli(tmp_path, file=tmp_path / "neg.txt")
    assert rc == 0, out
    assert figs["offset_mv"] == pytest.approx(-3.0, abs=0.1)


def test_centre_shift(tmp_path, base):
    """Poles rotated by +0.5%: fc_err_pct moves by 0.5 (within 0.02)."""
    b, a = h0(1.005)
    write_run(tmp_path / "samples.txt", pulse(), response(b, a))
    rc, figs, out = run_cli(tmp_path)
    assert rc == 0, out
    assert figs["fc_err_pct"] - base[0]["fc_err_pct"] == pytest.approx(0.5, abs=0.02)
    check_matches(figs, figures(b, a, FCLK), 2e-4)


def test_start_transient(tmp_path, base):
    """A free response of H0's poles 100 times the pulse response: figures within 0.05% (fc)."""
    b, a = h0()
    y = response(b, a, transient=100.0)
    assert np.max(np.abs(y[:20])) > 50 * np.max(np.abs(lfilter(b, a, pulse())))
    write_run(tmp_path / "samples.txt", pulse(), y)
    rc, figs, out = run_cli(tmp_path)
    assert rc == 0, out
    check_matches(figs, base[1], 5e-4)
    assert figs["offset_mv"] == pytest.approx(3.0, abs=0.1)


def test_arrays_transient_offset():
    """The numerical part alone, on arrays: exact data give exact figures, transient or not."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    for tr in (0.0, 100.0):
        res = fit.analyse(pulse(), response(b, a, transient=tr), FCLK)
        assert res["fc_hz"] == pytest.approx(ref["fc_hz"], rel=1e-7)
        assert res["offset_mv"] == pytest.approx(3.0, abs=1e-4)


def test_inverted_output(tmp_path, base):
    """An inverted output fails against the design's phase (0 deg here), as polarity -1; given the
    design phase 180 deg it passes with polarity +1 and a phase 180 deg from H0's."""
    b, a = h0()
    write_run(tmp_path / "samples.txt", pulse(), response(b, a), invert=True)
    rc, figs, out = run_cli(tmp_path)
    assert rc != 0 and not figs, out
    assert "polarity" in out
    rc, figs, out = run_cli(tmp_path, "--phase-deg", "180")
    assert rc == 0, out
    assert figs["polarity"] == 1
    assert abs(figs["phase_deg"] - base[0]["phase_deg"]) == pytest.approx(180, abs=0.05)
    assert figs["offset_mv"] == pytest.approx(-3.0, abs=0.1)
    check_matches(figs, base[1], 2e-4)


@pytest.mark.parametrize("how", ["file", "args"])
def test_swapped_edge(tmp_path, base, how):
    """p1 and p2 exchanged in the file, or the phases exchanged on the command line: the input is
    then read a clock early against the output, a pure delay of one clock. |H| is unchanged, so the
    known answer is the phase at the centre, one clock (36 deg at fclk/10) later than H0's."""
    b, a = h0()
    write_run(tmp_path / "samples.txt", pulse(), response(b, a), swap=(how == "file"))
    rc, figs, out = run_cli(tmp_path, phases=("p1", "p2") if how == "file" else ("p2", "p1"))
    assert rc == 0, out
    assert figs["phase_deg"] - base[0]["phase_deg"] == pytest.approx(-36.0, abs=0.5)
    assert figs["fc_hz"] / base[1]["fc_hz"] - 1 == pytest.approx(0, abs=2e-4)


def test_phase_known_answer(base):
    b, a = h0()
    zi = np.exp(-2j * np.pi * base[1]["fc_hz"] / FCLK)
    ref = np.degrees(np.angle(np.polyval(b[::-1], zi) / np.polyval(a[::-1], zi)))
    assert base[0]["phase_deg"] == pytest.approx(ref, abs=0.05)


def test_slow_mode(tmp_path, base):
    """The same H0 at 2.325 MHz: relative figures unchanged, fc_hz and bw_hz halved."""
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()), fclk=FCLK / 2)
    rc, figs, out = run_cli(tmp_path, fclk=FCLK / 2)
    assert rc == 0, out
    assert figs["fc_hz"] == pytest.approx(base[0]["fc_hz"] / 2, rel=1e-6)
    assert figs["bw_hz"] == pytest.approx(base[0]["bw_hz"] / 2, rel=1e-5)
    for k in ("fc_err_pct", "bw_err_pct", "gain_db"):
        assert figs[k] == pytest.approx(base[0][k], abs=1e-3)


def test_same_phase(tmp_path, base):
    """Input and output both read at the same phase's edges (the filter benches read both at the
    end of phase 1): the same edge for both. Centre, bandwidth and gain are unchanged; the
    synthetic input, held over its own phase, is read half a clock later here."""
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    rc, figs, out = run_cli(tmp_path, phases=("p2", "p2"))
    assert rc == 0, out
    assert figs["fc_hz"] / base[1]["fc_hz"] - 1 == pytest.approx(0, abs=2e-4)
    assert figs["bw_hz"] / base[1]["bw_hz"] - 1 == pytest.approx(0, abs=1e-3)
    assert figs["gain_db"] == pytest.approx(base[1]["gain_db"], abs=0.01)


def test_sample_error_plain_arx_vs_passes():
    """3 uV rms of white sample error (0.03% of the 9 mV peak): the plain ARX pass moves the
    bandwidth by over 20%; the prefiltered passes keep it within 0.1% and the centre within 0.01%.
    This is why `fit_model` iterates."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    y = response(b, a) + 3e-6 * np.random.default_rng(3).standard_normal(N)
    bp, ap, *_ = fit.fit_arx(pulse(), y)
    assert abs(figures(bp, ap, FCLK)["bw_hz"] / ref["bw_hz"] - 1) > 0.2
    res = fit.analyse(pulse(), y, FCLK)
    assert res["bw_hz"] / ref["bw_hz"] - 1 == pytest.approx(0, abs=1e-3)
    assert res["fc_hz"] / ref["fc_hz"] - 1 == pytest.approx(0, abs=1e-4)


@pytest.mark.xfail(strict=True, reason="listed miss: at seed 12 the gain moves by -0.104 dB, over the "
                   "0.1 dB set here (fc -0.001%, bw -0.01%, offset 0.0002 mV); the scatter over 40 "
                   "seeds is stated in the test_scatter_* cases")
def test_sample_error_near_limit():
    """30 uV rms of white sample error (about 0.33% residual) with the start transient: the figures
    stay well inside the specification's windows (fc 0.02%, bw 1%, gain 0.1 dB, offset 0.1 mV)."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    for seed in range(3):
        y = response(b, a, transient=100.0, seed=seed)
        y = y + 30e-6 * np.random.default_rng(10 + seed).standard_normal(N)
        res = fit.analyse(pulse(), y, FCLK)
        assert 0.2 < res["fit_residual_pct"] < 0.5
        assert res["fc_hz"] / ref["fc_hz"] - 1 == pytest.approx(0, abs=2e-4)
        assert res["bw_hz"] / ref["bw_hz"] - 1 == pytest.approx(0, abs=1e-2)
        assert res["gain_db"] == pytest.approx(ref["gain_db"], abs=0.1)
        assert res["offset_mv"] == pytest.approx(3.0, abs=0.1)


# ---- Scatter over noise seeds (design review R16)
# H0 with 30 uV rms of white sample error, noise seeds 100 to 139, each once from rest and once with
# the 100-fold start transient (transient state seeded as the seed): 80 runs. Each figure's stated
# worst error over the 80 is asserted, and its tolerance (fc 0.02%, bw 1%, gain 0.1 dB, offset
# 0.1 mV) beside it. Measured: fc 0.0100%, bw 0.203%, gain 0.136 dB (13 of 80 runs over 0.1 dB,
# standard deviation 0.064 dB), offset 0.0050 mV.
SCATTER_SEEDS = range(40)
SCATTER_NOISE = 30e-6
SCATTER = {"fc": (0.011, 0.02), "bw": (0.21, 1.0), "gain": (0.14, 0.1), "offset": (0.006, 0.1)}


@pytest.fixture(scope="module")
def scatter():
    """Errors of every scatter run against H0: {figure: array over the 80 runs} (%, %, dB, mV)."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    err = {k: [] for k in SCATTER}
    for transient in (0.0, 100.0):
        for seed in SCATTER_SEEDS:
            y = response(b, a, transient=transient, seed=seed)
            y = y + SCATTER_NOISE * np.random.default_rng(100 + seed).standard_normal(N)
            res = fit.analyse(pulse(), y, FCLK)
            assert 0.25 < res["fit_residual_pct"] < 0.4
            err["fc"].append(100 * (res["fc_hz"] / ref["fc_hz"] - 1))
            err["bw"].append(100 * (res["bw_hz"] / ref["bw_hz"] - 1))
            err["gain"].append(res["gain_db"] - ref["gain_db"])
            err["offset"].append(res["offset_mv"] - 1e3 * OFFSET)
    return {k: np.array(v) for k, v in err.items()}


@pytest.mark.parametrize("figure", ["fc", "bw", "offset"])
def test_scatter_within_tolerance(scatter, figure):
    stated, tolerance = SCATTER[figure]
    assert len(scatter[figure]) == 2 * len(SCATTER_SEEDS)
    assert np.max(np.abs(scatter[figure])) <= stated <= tolerance


def test_scatter_gain_stated(scatter):
    """The gain's stated scatter: worst 0.14 dB, standard deviation under 0.07 dB, and no more
    than 16 of the 80 runs over the 0.1 dB tolerance (13 measured)."""
    g = scatter["gain"]
    assert np.max(np.abs(g)) <= SCATTER["gain"][0]
    assert np.std(g) < 0.07
    assert np.sum(np.abs(g) > SCATTER["gain"][1]) <= 16


@pytest.mark.xfail(strict=True, reason="listed miss: 13 of 80 runs read the gain over 0.1 dB off "
                   "(worst 0.136 dB, standard deviation 0.064 dB). With the pulse at clock 16 the "
                   "start-state terms leave B set mainly by the 16 samples before the pulse: the "
                   "same noise with the pulse at clock 50 gives 0.023 dB worst, 0.010 dB deviation")
def test_scatter_gain_within_tolerance(scatter):
    assert np.max(np.abs(scatter["gain"])) <= SCATTER["gain"][1]


def test_pulse_position_sets_gain_scatter():
    """The cause named in the listed miss above: H0 from rest, noise seeds 10 to 49, the pulse at
    clock 16 and at clock 50."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    spread = {}
    for at in (16, 50):
        u = np.zeros(N)
        u[at] = 0.5
        g = [fit.analyse(u, lfilter(b, a, u) + OFFSET + SCATTER_NOISE
                         * np.random.default_rng(10 + seed).standard_normal(N), FCLK)["gain_db"]
             for seed in SCATTER_SEEDS]
        spread[at] = np.std(np.array(g) - ref["gain_db"])
    assert spread[16] > 0.05 and spread[50] < 0.012


# ---- Slow transient not from the filter's poles (design review R16): modelled by the drift term
def slow(tau: float, amp: float):
    return amp * np.exp(-np.arange(N) / tau)


@pytest.mark.parametrize("amp", [0.2e-3, -0.2e-3])
@pytest.mark.parametrize("tau, gain_tol", [(2000, 0.001), (400, 0.015)])
def test_slow_transient(amp, tau, gain_tol):
    """0.2 mV decaying over 2000 or 400 clocks (the filter's own poles decay over about 85), either
    sign: the figures stay put, and the offset is the output's level over the last 100 clocks."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    y = response(b, a) + slow(tau, amp)
    res = fit.analyse(pulse(), y, FCLK)
    assert res["gain_db"] == pytest.approx(ref["gain_db"], abs=gain_tol)
    assert res["fc_hz"] / ref["fc_hz"] - 1 == pytest.approx(0, abs=1e-5)
    assert res["bw_hz"] / ref["bw_hz"] - 1 == pytest.approx(0, abs=2e-4)
    end = 1e3 * (OFFSET + np.mean(slow(tau, amp)[-OFFSET_SAMPLES:]))
    assert res["offset_mv"] == pytest.approx(end, abs=1e-3)


def test_fast_transient_limit():
    """The limit of the drift term: 0.2 mV over 200 clocks, close to the filter's own decay, is not
    a ramp over the run and moves the gain by 0.039 dB (the sign follows the transient's). Stated
    here so that a change of it shows."""
    b, a = h0()
    ref = figures(b, a, FCLK)
    for amp in (0.2e-3, -0.2e-3):
        res = fit.analyse(pulse(), response(b, a) + slow(200, amp), FCLK)
        assert -np.sign(amp) * (res["gain_db"] - ref["gain_db"]) == pytest.approx(0.039, abs=0.003)
        assert res["fit_residual_pct"] < 0.2


# ---- Run length (design review R16)
def cut(path: Path, clocks: float, fclk=FCLK):
    """Keep the header and the rows up to `clocks` clocks: a file cut at a row boundary."""
    lines = path.read_text().splitlines(keepends=True)
    keep = [ln for ln in lines[1:] if float(ln.split()[0]) <= clocks / fclk]
    assert 0 < len(keep) < len(lines) - 1
    path.write_text("".join(lines[:1] + keep))


def test_cut_run_fails(tmp_path):
    """A file cut at 240 of the bench's 400 clocks fails with no figures; told the run is 240
    clocks long, the same file gives figures."""
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    cut(tmp_path / "samples.txt", 240)
    rc, figs, out = run_cli(tmp_path)
    assert rc != 0 and not figs, out
    assert "fewer than the bench's 400" in out, out
    rc, figs, out = run_cli(tmp_path, "--clocks", "240")
    assert rc == 0 and "fc_err_pct" in figs, out


@pytest.mark.parametrize("clocks, word", [(800, "fewer than"), (410, "fewer than"),
                                          (390, "more than"), (200, "more than")])
def test_run_length_against_clocks(tmp_path, clocks, word):
    """A whole 400-clock run against another clock count fails, longer or shorter."""
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    rc, figs, out = run_cli(tmp_path, "--clocks", str(clocks))
    assert rc != 0 and not figs, out
    assert word in out, out


def test_run_length_arrays(tmp_path):
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    d = fit.read_samples(str(tmp_path / "samples.txt"))
    assert fit.sample(d, FCLK, "p1", "p2", clocks=400)[0].size >= 398
    cut(tmp_path / "samples.txt", 240)
    d = fit.read_samples(str(tmp_path / "samples.txt"))
    with pytest.raises(fit.FitError, match="fewer than"):
        fit.sample(d, FCLK, "p1", "p2", clocks=400)


# ---- Second order: one resonator (--order 2)
ORDER2 = ("fc_err_pct", "q_pole", "offset_mv", "fit_residual_pct", "fc_hz")


@pytest.mark.parametrize("err_pct, q", [(0.5, 20.0), (-0.3, 10.0), (0.05, 40.0)])
def test_order2_known_pole(tmp_path, err_pct, q):
    """R(err, q) through the whole post script: fc_err_pct reads err (its sign too) within 0.002,
    q_pole reads q within 0.2%, and no fourth-order figure or polarity is printed."""
    b, a = resonator(err_pct, q)
    write_run(tmp_path / "samples.txt", pulse(), lfilter(b, a, pulse()) + OFFSET)
    rc, figs, out = run_cli(tmp_path, "--order", "2")
    assert rc == 0, out
    assert set(figs) == set(ORDER2), out
    assert figs["fc_err_pct"] == pytest.approx(err_pct, abs=2e-3)
    assert figs["q_pole"] == pytest.approx(q, rel=2e-3)
    assert figs["fc_hz"] == pytest.approx(FCLK / 10 * (1 + err_pct / 100), rel=2e-5)
    assert figs["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figs["fit_residual_pct"] < 0.01


def test_order2_design_definition():
    """The order-2 figures read the pole as truldi.design.resonator_pole does: a model with
    resonator_out's pole from the design module (charge model, ideal amplifiers) reads back its
    f0 and Q, from rest and with a start transient 100 times the response."""
    from truldi import design
    f0, q, radius = design.resonator_pole(design.UNITS, "out")
    p = radius * np.exp(2j * np.pi * f0 / 10)
    a = np.real(np.poly([p, np.conj(p)]))
    b = 0.02 * np.array([0.0, 1.0, -1.0])
    for transient in (0.0, 100.0):
        res = fit.analyse(pulse(), response(b, a, transient=transient), FCLK, order=2)
        assert res["fc_err_pct"] == pytest.approx(100 * (f0 - 1), abs=1e-6)
        assert res["q_pole"] == pytest.approx(q, rel=1e-7)
        assert res["offset_mv"] == pytest.approx(3.0, abs=1e-4)


def test_order2_noise():
    """30 uV rms over noise seeds 100 to 139 on R(0.5, 20): fc_err_pct within 0.01 of 0.5 and
    q_pole within 0.5% of 20 in every run (measured 0.0070 and 0.29%)."""
    b, a = resonator(0.5, 20.0)
    for seed in SCATTER_SEEDS:
        y = response(b, a) + SCATTER_NOISE * np.random.default_rng(100 + seed).standard_normal(N)
        res = fit.analyse(pulse(), y, FCLK, order=2)
        assert res["fc_err_pct"] == pytest.approx(0.5, abs=0.01)
        assert res["q_pole"] == pytest.approx(20.0, rel=5e-3)


def test_order2_on_fourth_order_fails(tmp_path):
    """The whole filter's response read at order 2 leaves a residual far over 1%: no figures."""
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    rc, figs, out = run_cli(tmp_path, "--order", "2")
    assert rc != 0, out
    assert set(figs) == {"fit_residual_pct"} and figs["fit_residual_pct"] > 10, out


def test_order2_real_poles_fail():
    """Two real poles (no resonance): no complex pole pair, no figures."""
    a = np.real(np.poly([0.9, 0.8]))
    with pytest.raises(fit.FitError, match="no complex pole pair"):
        fit.analyse(pulse(), lfilter([0.0, 0.05, -0.05], a, pulse()) + OFFSET, FCLK, order=2)


def test_order2_stuck_and_growing(tmp_path):
    write_run(tmp_path / "samples.txt", pulse(), response(*resonator(0.5, 20.0)),
              vout=VAGND + 0.01)
    rc, figs, out = run_cli(tmp_path, "--order", "2")
    assert rc != 0 and not figs and "stuck" in out, out
    theta = 2 * np.pi / 10
    a = np.array([1.0, -2 * 1.002 * np.cos(theta), 1.002 ** 2])
    with pytest.raises(fit.FitError, match="unstable"):
        fit.analyse(pulse(), lfilter([0.0, 0.02, -0.02], a, pulse()) + OFFSET, FCLK, order=2)


def test_order2_cut_run_fails(tmp_path):
    write_run(tmp_path / "samples.txt", pulse(), response(*resonator(0.5, 20.0)))
    cut(tmp_path / "samples.txt", 240)
    rc, figs, out = run_cli(tmp_path, "--order", "2")
    assert rc != 0 and not figs and "fewer than the bench's 400" in out, out


def test_unknown_order(tmp_path):
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    rc, figs, out = run_cli(tmp_path, "--order", "3")
    assert rc != 0 and not figs, out
    with pytest.raises(fit.FitError):
        fit.analyse(pulse(), response(*h0()), FCLK, order=3)


def test_stuck_output(tmp_path):
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()), vout=VAGND + 0.01)
    rc, figs, out = run_cli(tmp_path)
    assert rc != 0 and not figs, out
    assert "stuck" in out or "singular" in out


def test_no_response_arrays():
    """No response to the pulse, but a start transient swinging the output: still no figures."""
    b, a = h0()
    y = response(b, a, transient=100.0) - lfilter(b, a, pulse())
    with pytest.raises(fit.FitError):
        fit.analyse(pulse(), y, FCLK)


def test_wrong_clock(tmp_path):
    write_run(tmp_path / "samples.txt", pulse(), response(*h0()))
    rc, figs, out = run_cli(tmp_path, fclk=FCLK * 1.003)
    assert rc != 0 and not figs, out
    assert "clock period" in out, out


def _garble(path: Path, how: str):
    lines = path.read_text().splitlines(keepends=True)
    if how == "non-numeric row":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif how == "missing column":
        lines[500] = " ".join(lines[500].split()[:5]) + "\n"
    elif how == "missing column in header":
        lines[0] = lines[0].replace("vagnd", "")
    elif how == "wrong header":
        lines[0] = lines[0].replace("vout", "vint")
    elif how == "empty":
        lines = []
    elif how == "header only":
        lines = lines[:1]
    elif how == "too few clocks":
        lines = lines[:len(lines) // 4]
    elif how == "nan":
        lines[500] = lines[500].replace(lines[500].split()[2], "nan", 1)
    elif how == "time backwards":
        lines[500], lines[501] = lines[501], lines[500]
    elif how == "dead clock":
        lines[1:] = [" ".join(ln.split()[:4] + ["0.0", ln.split()[5]]) + "\n" for ln in lines[1:]]
    path.write_text("".join(lines))


GARBLED = {"non-numeric row": "not a number", "missing column": "5 fields",
           "missing column in header": "header", "wrong header": "header", "empty": "empty",
           "header only": "0 data rows", "too few clocks": "fewer than", "nan": "non-finite",
           "time backwards": "time is not increasing", "dead clock": "no clock edges",
           "missing file": "no file"}


@pytest.mark.parametrize("how", sorted(GARBLED))
def test_garbled_file(tmp_path, how):
    path = tmp_path / "samples.txt"
    if how != "missing file":
        write_run(path, pulse(), response(*h0()))
        _garble(path, how)
    rc, figs, out = run_cli(tmp_path)
    assert rc != 0, out
    assert not figs, out
    assert "fit error" in out and GARBLED[how] in out, out


@pytest.mark.parametrize("how", sorted(GARBLED))
def test_order2_garbled_file(tmp_path, how):
    path = tmp_path / "samples.txt"
    if how != "missing file":
        write_run(path, pulse(), response(*resonator(0.5, 20.0)))
        _garble(path, how)
    rc, figs, out = run_cli(tmp_path, "--order", "2")
    assert rc != 0 and not figs, out
    assert "fit error" in out and GARBLED[how] in out, out


def test_ngspice_format(tmp_path):
    """The file as ngspice writes it (tests/cases/wrdata_format.sp): header read, 300 clocks found
    at 1/fclk, the 0.5 V pulse sampled at n = 16 alone."""
    deck = tmp_path / "wrdata_format.sp"
    deck.write_text((ROOT / "tests" / "cases" / "wrdata_format.sp").read_text())
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    d = fit.read_samples(str(tmp_path / "samples.txt"))
    u, y = fit.sample(d, FCLK, "p1", "p2")
    assert u.size == 300
    assert u[16] == pytest.approx(0.5, abs=1e-3)
    assert np.max(np.abs(np.delete(u, 16))) < 1e-3
    assert y[16] == pytest.approx(0.5, abs=0.01) and y[17] < 0.01


def test_no_signoff_dir(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = subprocess.run([sys.executable, "-m", "truldi.fit", "--fclk", str(FCLK), "--in-phase", "p1",
                        "--out-phase", "p2"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode != 0 and " = " not in p.stdout


def test_residual_over_limit(tmp_path):
    """Noise over 1% of the peak: the residual line alone, then an error, exit non-zero."""
    b, a = h0()
    y = response(b, a) + 3e-4 * np.random.default_rng(2).standard_normal(N)
    write_run(tmp_path / "samples.txt", pulse(), y)
    rc, figs, out = run_cli(tmp_path)
    assert rc != 0, out
    assert set(figs) == {"fit_residual_pct"}, out
    assert figs["fit_residual_pct"] == pytest.approx(100 * 3e-4 / 8.954e-3, rel=0.1)


def test_residual_known_answer():
    """White sample error of sigma: the residual is 100 sigma / peak (peak 8.954 mV), within 10%."""
    b, a = h0()
    assert np.max(np.abs(lfilter(b, a, pulse()))) == pytest.approx(8.954e-3, rel=1e-3)
    for sigma, seed in ((30e-6, 4), (60e-6, 5)):
        y = response(b, a) + sigma * np.random.default_rng(seed).standard_normal(N)
        res = fit.analyse(pulse(), y, FCLK)
        assert res["fit_residual_pct"] == pytest.approx(100 * sigma / 8.954e-3, rel=0.1)


# ---- The pole against the design module's (--design, order 2)
# The design module's charge model puts the poles of the product's counts at these offsets from
# clock/10 (resonator_pole on UNITS, ideal amplifiers): +0.233% and -0.259% (typed in here).
DESIGN_POLE_PCT = {"out": 0.2328, "in": -0.2593}


@pytest.mark.parametrize("res", ["out", "in"])
def test_design_pole_known(res):
    """The design's pole frequency: clock/10 moved by the typed-in offset, within 0.0002%."""
    f = fit.design_pole_hz(res, FCLK)
    assert 100 * (f / (FCLK / 10) - 1) == pytest.approx(DESIGN_POLE_PCT[res], abs=2e-4)
    assert fit.design_pole_hz(res, FCLK / 2) == pytest.approx(f / 2, rel=1e-12)


@pytest.mark.parametrize("res, off", [("out", 0.2), ("out", -0.07), ("in", 0.2), ("in", -0.07)])
def test_pole_against_design(tmp_path, res, off):
    """A resonator whose pole sits `off` percent from the design's: pole_err_pct reads off, its
    sign too, within 0.002 (a factor of 2 or a swapped sign is far outside), beside fc_err_pct."""
    f_design = 1 + DESIGN_POLE_PCT[res] / 100
    err = 100 * (f_design * (1 + off / 100) - 1)
    write_run(tmp_path / "samples.txt", pulse(), lfilter(*resonator(err, 25.0), pulse()) + OFFSET)
    rc, figs, out = run_cli(tmp_path, "--order", "2", "--design", res)
    assert rc == 0, out
    assert set(figs) == set(ORDER2) | {"pole_err_pct"}, out
    assert figs["pole_err_pct"] == pytest.approx(off, abs=2e-3)
    assert figs["fc_err_pct"] == pytest.approx(err, abs=2e-3)


def test_pole_against_design_bad_input(tmp_path):
    """No figures and a non-zero exit for: --design at order 4, an unknown resonator, a missing
    file, and a stuck output."""
    write_run(tmp_path / "samples.txt", pulse(), lfilter(*resonator(0.4, 25.0), pulse()) + OFFSET)
    rc, figs, out = run_cli(tmp_path, "--order", "4", "--design", "out")
    assert rc != 0 and not figs and "--order 2" in out, out
    rc, figs, out = run_cli(tmp_path, "--order", "2", "--design", "mid")
    assert rc != 0 and not figs, out
    with pytest.raises(fit.FitError, match="no resonator"):
        fit.design_pole_hz("mid", FCLK)
    rc, figs, out = run_cli(tmp_path, "--order", "2", "--design", "out",
                            file=tmp_path / "none.txt")
    assert rc != 0 and not figs and "no file" in out, out
    write_run(tmp_path / "samples.txt", pulse(), response(*resonator(0.5, 20.0)),
              vout=VAGND + 0.01)
    rc, figs, out = run_cli(tmp_path, "--order", "2", "--design", "out")
    assert rc != 0 and not figs and "stuck" in out, out
