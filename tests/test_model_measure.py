"""Known answers of the model's measurements: the response and figures from an impulse response,
THD from a coherent record, and reading the model's output (truldi.model)."""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy import signal

from truldi import model
from truldi.figures import figures

FCLK = 4.65e6


def bandpass(shift_hz):
    """Fourth-order Butterworth bandpass 30 kHz wide, its band moved by shift_hz from fclk/10."""
    f0 = FCLK / 10 + shift_hz
    b, a = signal.butter(2, [f0 - 15e3, f0 + 15e3], btype="bandpass", fs=FCLK)
    return b, a


def impulse(b, a, n=model.IMPULSE_CLOCKS):
    x = np.zeros(n)
    x[0] = 1.0
    return signal.lfilter(b, a, x)


def test_response_known_answer():
    h = [1.0, 0.5]
    f = np.array([0.0, FCLK / 4, FCLK / 2])
    assert np.allclose(model.response(h, f, FCLK), [1.5, 1 - 0.5j, 0.5])


@pytest.mark.parametrize("shift_hz", [+10e3, -15e3])
def test_figures_from_impulse_response(shift_hz):
    """Both sides' rejection and the lesser of them, in either order, as truldi.figures reads
    them from the transfer function itself."""
    b, a = bandpass(shift_hz)
    f = model.figures(impulse(b, a), FCLK)
    ref = figures(b, a, FCLK)
    for key in ("fc_hz", "bw_hz", "sel_lo_db", "sel_hi_db", "selectivity_db", "gain_db"):
        assert f[key] == pytest.approx(ref[key], rel=1e-7, abs=1e-9)
    worse = "sel_hi_db" if shift_hz > 0 else "sel_lo_db"
    assert f["selectivity_db"] == f[worse]
    assert f["sel_lo_db"] != pytest.approx(f["sel_hi_db"], abs=0.5)
    assert f["fc_hz"] == pytest.approx(FCLK / 10 + shift_hz, rel=2e-3)


def test_figures_need_a_response_that_has_died_away():
    b, a = bandpass(0.0)
    h = impulse(b, a, 400)
    with pytest.raises(model.ModelError, match="not died away"):
        model.figures(h, FCLK)


@pytest.mark.parametrize("h", [[], np.zeros(4096), np.full(4096, np.nan)])
def test_figures_need_a_response(h):
    with pytest.raises(model.ModelError):
        model.figures(h, FCLK)


def tone(n, amplitudes, ratio=0.1, phase=0.3, dc=0.01):
    k = np.arange(n)
    return dc + sum(a * np.sin(2 * np.pi * m * ratio * k + m * phase)
                    for m, a in enumerate(amplitudes, start=1))


def test_thd_known_answer():
    """0.2 V at the fundamental, 2 mV of second and 1 mV of third harmonic: -38.06 dBc; the
    fifth harmonic lands on the Nyquist bin (a cosine there, with its phase)."""
    y = tone(1000, [0.2, 0.002, 0.001])
    thd, amplitude = model.thd(y)
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.002, 0.001) / 0.2), abs=1e-9)
    assert amplitude == pytest.approx(0.2, rel=1e-12)
    k = np.arange(1000)
    y5 = tone(1000, [0.2]) + 0.004 * np.cos(np.pi * k)
    assert model.thd(y5)[0] == pytest.approx(20 * math.log10(0.004 / 0.2), abs=1e-9)


def test_thd_larger_second_harmonic_reads_worse():
    low, _ = model.thd(tone(1000, [0.2, 0.001, 0.002]))
    high, _ = model.thd(tone(1000, [0.2, 0.004, 0.002]))
    assert high - low == pytest.approx(20 * math.log10(math.hypot(0.004, 0.002) /
                                                       math.hypot(0.001, 0.002)), abs=1e-9)


@pytest.mark.parametrize("y,ratio,why", [
    (tone(995, [0.2]), 0.1, "whole periods"),
    (tone(1000, [0.2]) + 1e-3 * np.sin(2 * np.pi * 0.13 * np.arange(1000)), 0.1, "between"),
    (tone(1000, [0.2], ratio=0.15), 0.15, "whole number"),
    (np.zeros(1000), 0.1, "fundamental"),
    (np.array([0.1, np.nan] * 500), 0.1, "whole periods"),
])
def test_thd_rejects_bad_records(y, ratio, why):
    with pytest.raises(model.ModelError, match=why):
        model.thd(y, ratio)


def test_read_output(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0.5\n-0.25\n1e-3\n")
    assert list(model.read_output(path, 3)) == [0.5, -0.25, 1e-3]
    with pytest.raises(model.ModelError, match="not 4"):
        model.read_output(path, 4)
    path.write_text("0.5\nx\n1e-3\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_output(path, 3)
    path.write_text("0.5\nnan\n1e-3\n")
    with pytest.raises(model.ModelError):
        model.read_output(path, 3)
    with pytest.raises(model.ModelError, match="no model output"):
        model.read_output(tmp_path / "missing.txt", 3)


def test_usable_time():
    assert model.usable_time(4.65e6) == pytest.approx(0.5 / 4.65e6 - 10e-9)
