import numpy as np
import pytest

from truldi import window
from truldi.fit import FitError

PERIOD = 1e-6
STEP = 1e-9


def _run(settle=30e-9, hold=0.05, spike=2e-3, clocks=12):
    """p1 high from 10 ns to 480 ns of each clock and p2 from 500 ns to 990 ns; the output jumps to
    its new value 10 ns + `settle` after p1 rises, kicks by `spike` for 2 ns as p2 rises, and moves
    by `hold` of the peak at 600 ns."""
    t = np.arange(0, clocks * PERIOD, STEP)
    k, x = np.divmod(t, PERIOD)
    p1 = np.where((x >= 10e-9) & (x < 480e-9), 1.8, 0.0)
    p2 = np.where((x >= 500e-9) & (x < 990e-9), 1.8, 0.0)
    value = 0.1 * np.cos(0.6 * k)
    before = 0.1 * np.cos(0.6 * (k - 1)) + hold * 0.1
    out = np.where(x < 10e-9 + settle, before, value) + np.where(x >= 600e-9, hold * 0.1, 0.0)
    out = out + np.where((x >= 500e-9) & (x < 502e-9), spike, 0.0)
    return {"time": t, "vout": 0.9 + out, "vagnd": np.full_like(t, 0.9), "vp1": p1, "vp2": p2}


def test_known_answer():
    w = window.window(_run())
    assert w["settle_ns"] == pytest.approx(30, abs=1.5)
    assert w["phase1_ns"] == pytest.approx(470, abs=1.5)
    assert w["hold_dev_pct"] == pytest.approx(5, abs=0.1)
    assert w["peak_mv"] == pytest.approx(100, rel=0.01)
    assert w["spike_mv"] == pytest.approx(5, abs=0.1)


def test_longer_settling_and_larger_hold_read_larger():
    w = window.window(_run(settle=60e-9, hold=0.1, spike=20e-3))
    assert w["settle_ns"] == pytest.approx(60, abs=1.5)
    assert w["hold_dev_pct"] == pytest.approx(10, abs=0.1)
    assert w["spike_mv"] == pytest.approx(20, abs=0.1)


def test_phases_swapped_read_otherwise():
    d = _run()
    d["vp1"], d["vp2"] = d["vp2"], d["vp1"]
    w = window.window(d)
    assert w["phase1_ns"] == pytest.approx(490, abs=1.5)
    assert w["settle_ns"] > 80


@pytest.mark.parametrize("column", ["vp1", "vp2", "vagnd"])
def test_missing_column_fails(column):
    d = _run()
    del d[column]
    with pytest.raises(FitError):
        window.window(d)


def test_quiet_output_fails():
    d = _run()
    d["vout"] = d["vagnd"].copy()
    with pytest.raises(FitError):
        window.window(d)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "samples.txt").write_text("time vin vout\n1 2 x\n")
    assert window.main([str(tmp_path / "samples.txt")]) == 1
