"""Known-answer tests of the pulse fit through a continuous-time prefilter (design review R17).

A known fourth-order Butterworth lowpass at 1.25 fc (-0.67 dB at fc, 70 dB down at the first image)
stands ahead of the known sampled
filter H0 of tests/test_fit.py. The one-clock pulse of 0.5 V at the pin `in` is filtered in
continuous time (scipy lsim on a uniform grid of 256 points a clock, edges one point long) into vins, which is sampled just before p1 falls and
driven through H0. The fit must read the chain's figures, |H0| |P| with P the lowpass, and print
B/A's own gain and the prefilter's gain beside them: a fit that forgot the prefilter would read
0.67 dB high, and one that also divided by the pulse's own spectrum (sinc(0.1)) 0.14 dB off.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import butter, cheby1, freqs, lfilter, lsim

from truldi import fit
from truldi.figures import figures, figures_of, mag, passband_ripple

ROOT = Path(__file__).resolve().parents[1]
FCLK = 4.65e6
T = 1 / FCLK
N = 400
VAGND = 0.9
F_LP = 1.25 * FCLK / 10
LP = butter(4, 2 * np.pi * F_LP, analog=True)


def h0():
    f0, rb = FCLK / 10, 30e3 / 1.943
    lo = (-rb + np.sqrt(rb ** 2 + 4 * f0 ** 2)) / 2
    return cheby1(2, 0.1, [lo, lo + rb], btype="bandpass", fs=FCLK)


def lp_mag(f):
    return np.abs(freqs(*LP, worN=2 * np.pi * np.atleast_1d(f))[1])


def write_run(path: Path, pulse_v=0.5, offset_ins=2e-3, header=fit.COLUMNS_PREFILTER):
    """The bench's file with a vins column: phases as tests/test_fit.py (p1 in the first half)."""
    nov, edge = 10e-9, 1e-9
    n = np.arange(N)
    p1r, p1f = n * T + nov / 2, n * T + T / 2 - nov / 2 - edge
    p2r, p2f = n * T + T / 2 + nov / 2, (n + 1) * T - nov / 2 - edge
    ts = p1f + edge / 2 - fit.GUARD
    fine = np.linspace(0, N * T, 256 * N + 1)
    corners = fine[[16 * 256 + 64, 16 * 256 + 65, 17 * 256 + 64, 17 * 256 + 65]]
    ins_fine = lsim(LP, np.interp(fine, corners, [0, pulse_v, pulse_v, 0]), fine)[1]
    t = np.unique(np.round(np.concatenate([
        fine, ts,
        p1r, p1r + edge, p1f, p1f + edge, p2r, p2r + edge, p2f, p2f + edge,
        p2r + 6e-9, p2r + 40e-9]), 13))
    t = t[t <= N * T]
    vin = VAGND + np.interp(t, corners, [0, pulse_v, pulse_v, 0])
    ins = np.interp(t, fine, ins_fine) + offset_ins
    u = np.interp(ts, t, ins)
    y = lfilter(*h0(), u - offset_ins) + 3e-3
    j = np.clip(np.searchsorted(p2r + 6e-9, t, side="right") - 1, 0, None)
    ramp = np.clip((t - (p2r[j] + 6e-9)) / 34e-9, 0, 1)
    prev = np.r_[0.0, y[:-1]]
    vout = VAGND + np.where(t < p2r[0] + 6e-9, 0.0, prev[j] + ramp * (y[j] - prev[j]))

    def phase(rise, fall):
        return np.interp(t, np.ravel(np.column_stack([rise, rise + edge, fall, fall + edge])),
                         np.tile([0.0, 1.8, 1.8, 0.0], N))
    cols = {"time": t, "vin": vin, "vins": VAGND + ins, "vout": vout,
            "vagnd": np.full(t.size, VAGND), "vp1": phase(p1r, p1f), "vp2": phase(p2r, p2f)}
    with open(path, "w") as fh:
        fh.write("".join(f" {k:<15}" for k in header) + "\n")
        for row in np.column_stack([cols[k] for k in fit.COLUMNS_PREFILTER]):
            fh.write("".join(f" {x: .10e} " for x in row) + "\n")
    return path


def run_cli(tmp_path, *args):
    cmd = [sys.executable, "-m", "truldi.fit", "--fclk", str(FCLK), "--in-phase", "p1",
           "--out-phase", "p2", *args]
    p = subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                       capture_output=True, text=True, timeout=300)
    figs = {}
    for line in p.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            figs[name] = float(value)
    return p.returncode, figs, p.stdout + p.stderr


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("chain")
    write_run(tmp / "samples.txt")
    rc, figs, out = run_cli(tmp)
    assert rc == 0, out
    b, a = h0()
    grid = np.linspace(0.05 * FCLK, 0.15 * FCLK, 1 << 14)
    ref = figures_of(lambda f: mag(b, a, f, FCLK) * lp_mag(f), FCLK, grid)
    return figs, ref, figures(b, a, FCLK)


def test_premise_droop():
    assert 20 * np.log10(lp_mag(FCLK / 10)[0]) == pytest.approx(-0.6736, abs=0.001)


def test_chain_gain(chain):
    figs, ref, own = chain
    assert figs["gain_db"] == pytest.approx(ref["gain_db"], abs=0.005)
    assert figs["gain_db"] - own["gain_db"] == pytest.approx(-0.6736, abs=0.02)


def test_sc_and_prefilter_gains_apart(chain):
    figs, ref, own = chain
    assert figs["sc_gain_db"] == pytest.approx(own["gain_db"], abs=0.005)
    assert figs["prefilter_gain_db"] == pytest.approx(20 * np.log10(lp_mag(ref["fc_hz"])[0]),
                                                      abs=0.003)


def test_chain_shape(chain):
    figs, ref, _ = chain
    assert figs["fc_hz"] / ref["fc_hz"] - 1 == pytest.approx(0, abs=2e-5)
    assert figs["bw_hz"] / ref["bw_hz"] - 1 == pytest.approx(0, abs=1e-3)
    assert figs["selectivity_db"] == pytest.approx(ref["selectivity_db"], abs=0.01)
    assert figs["polarity"] == 1


def test_chain_ripple(tmp_path):
    """--ripple through the prefilter reads the chain's ripple, |H0| |P|: 0.162 dB, as the
    prefilter's droop tilts H0's 0.1 dB (within 0.005 dB)."""
    write_run(tmp_path / "samples.txt")
    rc, figs, out = run_cli(tmp_path, "--ripple")
    assert rc == 0, out
    b, a = h0()
    grid = np.linspace(0.05 * FCLK, 0.15 * FCLK, 1 << 14)
    ref = passband_ripple(lambda f: mag(b, a, f, FCLK) * lp_mag(f), FCLK, grid)["ripple_db"]
    assert ref == pytest.approx(0.1625, abs=1e-3)
    assert figs["ripple_db"] == pytest.approx(ref, abs=5e-3)


def test_prefilter_gain_function():
    """P(f) from a run on its own: a unit pulse through the lowpass, at three frequencies."""
    t = np.linspace(0, 100 * T, 100 * 256 + 1)
    vin = np.interp(t, np.array([20, 20, 21, 21]) * T + [0, 1e-9, 0, 1e-9], [0, 1, 1, 0])
    ins = lsim(LP, vin, t)[1]
    ts = (np.arange(100) + 0.5) * T
    hm = fit.prefilter_gain(t, vin, ts, np.interp(ts, t, ins))
    f = np.array([100e3, 465e3, 800e3])
    assert hm(f) == pytest.approx(lp_mag(f), rel=5e-4)


def test_flat_input_fails():
    t = np.linspace(0, 10 * T, 1001)
    with pytest.raises(fit.FitError):
        fit.prefilter_gain(t, np.full(t.size, 0.9), (np.arange(10) + 0.5) * T, np.zeros(10))


def test_order2_with_vins_fails(tmp_path):
    write_run(tmp_path / "samples.txt")
    rc, figs, out = run_cli(tmp_path, "--order", "2")
    assert rc != 0 and not figs, out


def test_misnamed_column_fails(tmp_path):
    write_run(tmp_path / "samples.txt",
              header=("time", "vin", "vinx", "vout", "vagnd", "vp1", "vp2"))
    rc, figs, out = run_cli(tmp_path)
    assert rc != 0 and not figs, out


def test_group_delay_known_answer():
    """A pure delay of 3 samples has 3 clocks of group delay and no spread; the chain's delay adds
    the lowpass's own at fc."""
    b, a = np.array([0, 0, 0, 1.0]), np.array([1.0])
    r = fit.group_delay(b, a, FCLK, 465e3, 450e3, 480e3)
    assert r["delay_us"] == pytest.approx(3e6 / FCLK, rel=1e-9)
    assert r["delay_spread_us"] == pytest.approx(0.0, abs=1e-9)
    lp = lambda f: freqs(*LP, worN=2 * np.pi * np.atleast_1d(f))[1]          # noqa: E731
    w = 2 * np.pi * 465e3
    d = 1e-3 * w
    tau_lp = -(np.angle(freqs(*LP, worN=[w + d])[1]) - np.angle(freqs(*LP, worN=[w - d])[1]))[0] / (2 * d)
    r = fit.group_delay(b, a, FCLK, 465e3, 450e3, 480e3, lp)
    assert r["delay_us"] == pytest.approx(1e6 * (3 / FCLK + tau_lp), rel=1e-4)
    assert r["delay_spread_us"] > 0


def test_chain_delay_printed(chain):
    figs, _, _ = chain
    assert figs["delay_us"] > 0 and figs["delay_spread_us"] > 0
