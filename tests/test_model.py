"""Known answers of the real-number model (model/*.sv, run in Icarus by truldi.model)."""
from __future__ import annotations

import math
import subprocess

import numpy as np
import pytest

from truldi import design, model
from truldi.design import CPAR, UNITS

FCLK = design.F_CLK_FAST
BAND = np.linspace(FCLK / 10 - 160e3, FCLK / 10 + 160e3, 321)
ROOT = model.ROOT


def all_gain(a):
    return {k: a for k in (1, 2, 3, 4)}


def db_apart(h_model, h_design):
    return np.max(np.abs(20 * np.log10(np.abs(h_model) / np.abs(h_design))))


def model_band(p, folder):
    return model.response(model.impulse_response(p, folder), BAND, FCLK)


# ---------------------------------------------------------------- against the charge model
def test_ideal_response_is_the_design_response(tmp_path):
    """A huge, settling complete, linear: |H| equals truldi.design's z-domain response within
    0.01 dB over the band (in fact to about 1e-6 dB)."""
    h = model_band(model.ideal(gain=1e9), tmp_path)
    ref = design.response(design.build_net(UNITS), BAND, FCLK)
    assert db_apart(h, ref) < 0.01
    assert db_apart(h, ref) < 1e-4


def test_ideal_figures_are_the_design_figures(tmp_path):
    f = model.figures(model.impulse_response(model.ideal(gain=1e9), tmp_path))
    ref = design.filter_figures(UNITS)
    for key in ("fc_err_pct", "bw_err_pct"):
        assert f[key] == pytest.approx(ref[key], abs=1e-4)
    for key in ("gain_db", "sel_lo_db", "sel_hi_db", "selectivity_db"):
        assert f[key] == pytest.approx(ref[key], abs=1e-4)
    assert f["selectivity_db"] == pytest.approx(32.06, abs=0.01)



def test_slow_figures_scale_with_the_clock(tmp_path):
    # One impulse response read at half the clock: every frequency halves, so the rejection is
    # taken at the centre +-50 kHz and equals the fast mode's at +-100 kHz.
    h = model.impulse_response(model.ideal(gain=1e9), tmp_path)
    fast = model.figures(h, design.F_CLK_FAST)
    slow = model.figures(h, design.F_CLK_SLOW)
    assert slow["fc_hz"] == pytest.approx(fast["fc_hz"] / 2, rel=1e-7)
    assert slow["bw_hz"] == pytest.approx(fast["bw_hz"] / 2, rel=1e-6)
    for key in ("fc_err_pct", "bw_err_pct", "gain_db", "sel_lo_db", "sel_hi_db"):
        assert slow[key] == pytest.approx(fast[key], abs=1e-4)

@pytest.mark.parametrize("a", [100, 300])
def test_finite_gain_compensated_as_charge_model(tmp_path, a):
    """Every OTA at A, virtual-ground parasitic CPAR plus the buffer's gate: the model's response
    is build_net's with the same gains."""
    h = model_band(model.ideal(gain=a, cpar=CPAR), tmp_path)
    ref = design.response(design.build_net(UNITS, gain=all_gain(a), cpar=CPAR), BAND, FCLK)
    assert db_apart(h, ref) < 1e-6


def test_finite_gain_uncompensated_moves_the_centre(tmp_path):
    """Without Cc and with the input capacitors resting on agnd, A = 100 moves the centre by
    about -1.4% (eq. 19 and 21 of the reference), exactly as build_net(comp=False) does; the
    compensated model moves about an eighth as far (-0.18%)."""
    p = model.ideal(gain=100, cpar=CPAR, comp=False)
    h = model.impulse_response(p, tmp_path)
    ref_net = design.build_net(UNITS, gain=all_gain(100), cpar=CPAR, comp=False)
    assert db_apart(model.response(h, BAND, FCLK), design.response(ref_net, BAND, FCLK)) < 1e-6
    f = model.figures(h)
    ref = design.filter_figures(UNITS, gain=all_gain(100), cpar=CPAR, comp=False)
    assert f["fc_err_pct"] == pytest.approx(ref["fc_err_pct"], abs=1e-4)
    assert f["fc_err_pct"] < -1.0
    comp = model.figures(model.impulse_response(model.ideal(gain=100, cpar=CPAR), tmp_path))
    ideal = design.filter_figures(UNITS)
    shift = ideal["fc_err_pct"] - f["fc_err_pct"]
    assert abs(comp["fc_err_pct"] - ideal["fc_err_pct"]) < 0.2 * shift


def test_one_gain_reaches_its_own_integrator(tmp_path):
    """A = 50 on C2 alone, the others ideal: the model moves as build_net does for that OTA."""
    gains = {1: 1e9, 2: 1e9, 3: 50.0, 4: 1e9}
    h = model_band(model.ideal(gain=gains, cpar=CPAR, comp=False), tmp_path)
    ref = design.response(design.build_net(UNITS, gain=gains, cpar=CPAR, comp=False), BAND, FCLK)
    assert db_apart(h, ref) < 1e-6
    other = {**gains, 3: 1e9, 2: 50.0}
    moved = design.response(design.build_net(UNITS, gain=other, cpar=CPAR, comp=False), BAND, FCLK)
    assert db_apart(h, moved) > 0.01


def test_buffer_gain_as_charge_model(tmp_path):
    p = model.ideal(gain=300, cpar=CPAR)
    p.buffer_gain = 0.99
    h = model_band(p, tmp_path)
    ref = design.response(design.build_net(UNITS, gain=all_gain(300), cpar=CPAR, buf_gain=0.99),
                          BAND, FCLK)
    assert db_apart(h, ref) < 1e-6


def test_doubled_couplings_fail_rejection(tmp_path):
    """Fault 1 (design review R9) in the ideal model: the lesser side falls under 26 dB."""
    br = dict(UNITS.branch)
    br[(1, 3)] *= 2
    br[(3, 1)] *= 2
    p = model.ideal(design.Caps(UNITS.ck, br, UNITS.cc), gain=1e9)
    assert model.figures(model.impulse_response(p, tmp_path))["selectivity_db"] < 26.0


# ---------------------------------------------------------------- settling (eq. 19c)
def integrator_run(tmp_path, curve=None, **kw):
    vvp = tmp_path / "integrator.vvp"
    src = [ROOT / "model" / f for f in ("ota.sv", "integrator.sv", "integrator_tb.sv")]
    p = subprocess.run(["iverilog", "-g2012", "-s", "integrator_tb", "-o", str(vvp), *map(str, src)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    args = dict(ck=1000.0, cpar=0.0, t_usable=97.5e-9, gain=1e9, bw1=10e6, bw2=20e6, phase=1,
                c_node=1500.0, c_feedback=1000.0, c_loop=1500.0, q=-100.0, start=0.0)
    args.update(kw)
    plus = [f"+{k}={v:.17g}" if isinstance(v, float) else f"+{k}={v}" for k, v in args.items()]
    if curve is not None:
        path = tmp_path / "curve.txt"
        path.write_text("".join(f"{o:.15g} {v:.15g}\n" for o, v in curve))
        plus.append(f"+curve={path}")
    r = subprocess.run(["vvp", "-n", str(vvp), *plus], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    words = r.stdout.split()
    return float(words[words.index("out") + 1]), float(words[words.index("vg") + 1])


@pytest.mark.parametrize("phase,bw", [(1, 10e6), (2, 20e6)])
def test_settling_error_known_answer(tmp_path, phase, bw):
    """From rest, a charge of -100 fC*: out = 0.1 (1 - eps), eps = exp(-2 pi B t / (1 + k)),
    1 + k = c_loop / c_feedback = 1.5; B is the phase's own (10 and 20 MHz: eps 0.0168 and 2.8e-4)."""
    out, vg = integrator_run(tmp_path, phase=phase)
    eps = math.exp(-2 * math.pi * bw * 97.5e-9 / 1.5)
    settled = 100.0 / (1000.0 + 1500.0 / 1e9)
    assert out == pytest.approx(settled * (1 - eps), rel=1e-9)
    assert vg == pytest.approx((-100.0 + 1000.0 * out) / 1500.0, rel=1e-9)


def test_settling_continues_from_the_last_output(tmp_path):
    """Starting at 0.05 the output covers all but eps of the way to its solution."""
    out, _ = integrator_run(tmp_path, start=0.05, bw1=5e6)
    eps = math.exp(-2 * math.pi * 5e6 * 97.5e-9 / 1.5)
    settled = 100.0 / (1000.0 + 1500.0 / 1e9)
    assert out == pytest.approx(settled + eps * (0.05 - settled), rel=1e-9)


def test_curve_solution_known_answer(tmp_path):
    """On a tabulated curve vd = out / 2000 + 0.02 out^3 the integrator settles where the charge
    equation holds on the table's straight segments."""
    outs = np.linspace(-0.8, 0.8, 321)
    vds = outs / 2000 + 0.02 * outs ** 3
    out, vg = integrator_run(tmp_path, curve=np.column_stack([outs, vds]), bw1=1e15,
                             q=-300.0, c_node=1600.0)
    assert vg == pytest.approx(-np.interp(out, outs, vds), abs=1e-12)
    assert -1600.0 * np.interp(out, outs, vds) - 1000.0 * out == pytest.approx(-300.0, abs=1e-8)
    assert out == pytest.approx(0.3, abs=0.01)


# ---------------------------------------------------------------- the large-signal curve
def linear_curve(a=2000.0):
    outs = np.linspace(-0.8, 0.8, 161)
    return np.column_stack([outs, outs / a])


def test_linear_curve_gives_the_linear_output(tmp_path):
    """Every OTA on a straight curve of slope 1/A: the sine at the centre comes out as the
    linear model says, with no distortion."""
    p = model.ideal(gain=2000.0, cpar=CPAR)
    p.curve = linear_curve(2000.0)
    gain = abs(model.response(model.impulse_response(p, tmp_path), [FCLK / 10], FCLK)[0])
    thd, amplitude = model.centre_thd(p, tmp_path, gain)
    assert amplitude == pytest.approx(model.SINE_PEAK_V, rel=1e-6)
    assert thd < -150


def harmonics(p, folder):
    gain = abs(model.response(model.impulse_response(p, folder), [FCLK / 10], FCLK)[0])
    y = model.run(p, folder, "sine", model.SINE_SETTLE + model.SINE_RECORD,
                  model.SINE_PEAK_V / gain, model.SINE_RATIO, use_curve=True)
    record = y[model.SINE_SETTLE:]
    amp = np.abs(np.fft.rfft(record)) * 2 / record.size
    cycles = int(record.size * model.SINE_RATIO)
    return model.thd(record)[0], [amp[m * cycles] / amp[cycles] for m in (2, 3)]


def test_bent_curve_distorts(tmp_path):
    """A curve whose gain falls with the swing distorts: an odd bend (cube) makes a third harmonic
    and no second; adding a square term makes the second."""
    outs = np.linspace(-0.8, 0.8, 321)
    p = model.ideal(gain=300.0, cpar=CPAR)
    p.curve = np.column_stack([outs, outs / 300 + 0.1 * outs ** 3])
    thd, (second, third) = harmonics(p, tmp_path)
    assert -60 < thd < -45
    assert second < 1e-9 < 1e-4 < third
    p.curve = np.column_stack([outs, outs / 300 + 0.1 * outs ** 3 + 0.02 * outs ** 2])
    _, (second, _) = harmonics(p, tmp_path)
    assert second > 1e-4


# ---------------------------------------------------------------- inputs that must fail
def test_missing_parameter_fails(tmp_path):
    p = model.ideal()
    del p.caps.branch[(3, 1)]
    with pytest.raises(model.ModelError, match="not those of the filter"):
        model.impulse_response(p, tmp_path)


def test_nan_parameter_fails(tmp_path):
    p = model.ideal()
    p.gain[2] = float("nan")
    with pytest.raises(model.ModelError, match="gain_2"):
        model.impulse_response(p, tmp_path)


def test_testbench_rejects_a_garbled_file(tmp_path):
    vvp = model.compile_model(tmp_path)
    good = model.parameter_lines(model.ideal())
    for lines, why in ((good[:-1], "missing"), (good + [good[0]], "twice"),
                       (good + ["ck_9 1.0"], "unknown"), (good + ["ck_1"], "garbled")):
        path = tmp_path / "bad.par"
        path.write_text("\n".join(lines) + "\n")
        r = subprocess.run(["vvp", "-n", str(vvp), f"+params={path}", f"+out={tmp_path / 'o'}",
                            "+mode=impulse", "+clocks=10", "+amplitude=1"],
                           capture_output=True, text=True)
        assert r.returncode != 0, why
        assert why in r.stdout + r.stderr


def test_curve_not_rising_fails(tmp_path):
    p = model.ideal(gain=2000.0)
    c = linear_curve()
    c[50, 0] = c[49, 0]
    p.curve = c
    with pytest.raises(model.ModelError, match="not rising"):
        model.centre_thd(p, tmp_path, 1.0)
