"""Known-answer tests of truldi.tone, the tone gain of the fit's cross-check."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from truldi import tone
from truldi.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
FCLK = 4.65e6


def tones(ain, aout, phase_deg, ftone=365e3, n=700):
    w = 2 * np.pi * ftone / FCLK
    k = np.arange(n)
    return (ain * np.cos(w * k) + 1e-3,
            aout * np.cos(w * k + np.radians(phase_deg)) - 4e-3)


def test_gain_phase_known_answer():
    u, y = tones(0.1, 0.08, 30.0)
    r = tone.tone_gain(u, y, FCLK, 365e3)
    assert r["tone_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-9)
    assert r["tone_phase_deg"] == pytest.approx(30.0, abs=1e-7)
    assert r["tone_residual_pct"] < 1e-9


def test_gain_sign_both_orders():
    u, y = tones(0.1, 0.08, -50.0)
    assert tone.tone_gain(u, y, FCLK, 365e3)["tone_gain_db"] < 0
    r = tone.tone_gain(y, u, FCLK, 365e3)
    assert r["tone_gain_db"] == pytest.approx(-20 * np.log10(0.8), abs=1e-9)
    assert r["tone_phase_deg"] == pytest.approx(50.0, abs=1e-7)


def test_only_the_last_samples():
    u, y = tones(0.1, 0.1, 0.0)
    y[:-250] += 0.05          # a start transient before the fitted record
    assert tone.tone_gain(u, y, FCLK, 365e3)["tone_gain_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ftone", [0.0, FCLK / 2, FCLK, 1.5 * FCLK])
def test_tone_outside_band_fails(ftone):
    u, y = tones(0.1, 0.1, 0.0)
    with pytest.raises(FitError):
        tone.tone_gain(u, y, FCLK, ftone)


def test_short_record_fails():
    u, y = tones(0.1, 0.1, 0.0, n=100)
    with pytest.raises(FitError):
        tone.tone_gain(u, y, FCLK, 365e3)


def test_cli_missing_file_and_tone(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_FTONE"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    for args in (["--ftone", "365e3"], []):
        p = subprocess.run([sys.executable, "-m", "truldi.tone", "--fclk", str(FCLK), *args],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        assert p.returncode == 1 and " = " not in p.stdout


def test_folded_tone_and_thd():
    # a tone at fclk - fc reaches the samples at fc
    assert tone.folded(4.185e6, FCLK) == pytest.approx(465e3)
    assert tone.folded(9.765e6, FCLK) == pytest.approx(465e3)
    w = 2 * np.pi * 465e3 / FCLK
    k = np.arange(700)
    u = 0.01 * np.cos(w * k)
    y = 0.1 * np.cos(w * k) + 0.003 * np.cos(2 * w * k + 1) + 0.004 * np.cos(3 * w * k)
    r = tone.tone_gain(u, y, FCLK, 4.185e6, harmonics=3)
    assert r["tone_gain_db"] == pytest.approx(20.0, abs=1e-9)
    # harmonics of the folded tone: 2 x 4.185 MHz folds onto 930 kHz, as 2 x 465 kHz does
    assert r["thd_pct"] == pytest.approx(5.0, abs=1e-6)
    r = tone.tone_gain(u, y, FCLK, 465e3, harmonics=3)
    assert r["thd_dbc"] == pytest.approx(20 * np.log10(0.05), abs=1e-6)


def test_harmonic_on_nyquist_fails():
    u, y = tones(0.1, 0.1, 0.0, ftone=465e3)
    with pytest.raises(FitError):
        tone.tone_gain(u, y, FCLK, 465e3, harmonics=5)
