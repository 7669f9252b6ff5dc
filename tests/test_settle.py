"""Known answers of the mode-change post script (truldi.settle)."""
import math

import numpy as np
import pytest

from truldi import settle as s

N = 1490
n = np.arange(N)
AMP, MEAN = 0.15, 2e-3
LATENCY = 4.5        # clocks: the one-period window reads the envelope about half a window late


def record(change=450, amp_tau=None, amp_step=0.2, mean_tau=None, mean_step=10e-3, amp=AMP):
    """Tone at clock/10 whose amplitude and mean jump at `change` and decay back with their tau."""
    k = np.clip(n - change, 0, None)
    after = n >= change
    a = np.full(N, amp)
    m = np.full(N, MEAN)
    if amp_tau:
        a = a * (1 + amp_step * np.exp(-k / amp_tau) * after)
    if mean_tau:
        m = m + mean_step * np.exp(-k / mean_tau) * after
    return m + a * np.cos(2 * np.pi * n / 10 + 0.7)


EVENTS = [(450, "clock_down"), (470, "range_set")]


def window_mean(tau):
    """The largest one-period mean of a decay exp(-k/tau) from k = 0, over its first value."""
    return float(np.mean(np.exp(-np.arange(10) / tau)))


@pytest.mark.parametrize("tau", [30.0, 60.0])
def test_amplitude_time_constant(tau):
    f = s.analyse(record(amp_tau=tau), EVENTS)
    expected = tau * math.log(0.2 / s.AMP_TOL) + LATENCY
    assert f["to_slow_settle_clk"] == pytest.approx(expected, abs=3)
    assert f["to_slow_settle_last_clk"] == pytest.approx(expected - 20, abs=3)
    assert f["to_slow_amp_mv"] == pytest.approx(1e3 * AMP, rel=1e-3)
    assert f["to_slow_mean_mv"] == pytest.approx(1e3 * MEAN, abs=0.01)
    assert f["to_slow_max_amp_dev_pct"] == pytest.approx(20 * window_mean(tau), rel=0.02)
    assert f["to_slow_range_delay_clk"] == 20


@pytest.mark.parametrize("tau", [30.0, 60.0])
def test_mean_time_constant(tau):
    f = s.analyse(record(mean_tau=tau), EVENTS)
    expected = tau * math.log(10e-3 / s.MEAN_TOL_V) + LATENCY
    assert f["to_slow_settle_clk"] == pytest.approx(expected, abs=3)
    assert f["to_slow_max_mean_dev_mv"] == pytest.approx(10 * window_mean(tau), rel=0.02)


@pytest.mark.parametrize("amp_tau, mean_tau", [(60.0, 20.0), (20.0, 60.0)])
def test_the_later_of_amplitude_and_mean(amp_tau, mean_tau):
    f = s.analyse(record(amp_tau=amp_tau, mean_tau=mean_tau), EVENTS)
    later = max(amp_tau * math.log(0.2 / s.AMP_TOL), mean_tau * math.log(10.0))
    assert f["to_slow_settle_clk"] == pytest.approx(later + LATENCY, abs=3)


def test_a_quiet_change_settles_within_the_window():
    f = s.analyse(record(), EVENTS)
    assert f["to_slow_settle_clk"] == 0
    assert f["settled"] == 1


def test_start_build_up():
    """A tone switched on at clock 0 into a pole pair of 91 clocks: within 1% after 91 ln 100."""
    y = AMP * (1 - np.exp(-n / 91.0)) * np.cos(2 * np.pi * n / 10)
    f = s.analyse(y, [(900, "clock_down"), (920, "range_set")])
    assert f["start_settle_clk"] == pytest.approx(91 * math.log(100) + LATENCY, abs=3)


def test_two_changes_named_by_their_clock_step():
    y = record(change=960, amp_tau=40.0)
    events = EVENTS + [(960, "range_clear"), (980, "clock_up")]
    f = s.analyse(y, events)
    assert f["to_slow_settle_clk"] == 0
    assert f["to_fast_start_clock"] == 960
    assert f["to_fast_range_delay_clk"] == -20
    assert f["to_fast_settle_clk"] == pytest.approx(40 * math.log(20) + LATENCY, abs=3)


def test_over_the_bound_is_not_settled():
    f = s.analyse(record(amp_tau=150.0), EVENTS)
    assert f["to_slow_settle_clk"] > s.BOUND_CLK
    assert f["settled"] == 0


def test_no_settling_fails():
    y = record() + 3e-3 * np.clip(n - 450, 0, None) / 100      # a mean that keeps drifting
    with pytest.raises(s.SettleError):
        s.analyse(y, EVENTS)


def test_no_change_or_no_tone_fails():
    with pytest.raises(s.SettleError):
        s.analyse(record(), [])
    with pytest.raises(s.SettleError):
        s.analyse(record(), [(40, "clock_down")])
    with pytest.raises(s.SettleError):
        s.analyse(record(amp=1e-3), EVENTS)


# ---- the bench's file: clock edges, rate changes and the range pin
T_FAST = 1 / 4.65e6
CHANGES = {"down": 450, "set": 470, "clear": 960, "up": 980}


def write_run(path, y, x=0.5):
    """A wrdata file with the bench's columns: p1 falling at fraction x of each clock's period,
    the clock period doubled from clock 450 to 979, range high from 20 ns after the start of
    clock 470 to 20 ns after the start of clock 960; vout holds y[k] through clock k."""
    clocks = len(y)
    period = np.where((np.arange(clocks) >= CHANGES["down"]) & (np.arange(clocks) < CHANGES["up"]),
                      2 * T_FAST, T_FAST)
    start = np.r_[0.0, np.cumsum(period)[:-1]]
    edge = 1e-9
    rows = []
    for k in range(clocks):
        b, per = start[k], period[k]
        fall = b + x * per
        for t, p1 in ((b + 5e-9, 0.0), (b + 6e-9, 1.8), (fall, 1.8), (fall + edge, 0.0),
                      (b + per - 1e-9, 0.0)):
            rng = 1.8 if start[CHANGES["set"]] + 20e-9 <= t < start[CHANGES["clear"]] + 20e-9 else 0.0
            rows.append((t, 0.9, 0.9 + y[k], 0.9, p1, 1.8 - p1, rng))
    with open(path, "w") as fh:
        fh.write(" ".join(s.COLUMNS) + "\n")
        for r in rows:
            fh.write(" ".join(f"{v:.9e}" for v in r) + "\n")
    return path


@pytest.mark.parametrize("x", [0.5, 0.95])
def test_main_finds_the_events(tmp_path, capsys, x):
    y = record(change=960, amp_tau=40.0)
    path = write_run(tmp_path / "run.txt", y, x)
    assert s.main([str(path), "--clocks", str(N)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["to_slow_start_clock"]) == 450
    assert float(out["to_slow_range_delay_clk"]) == 20
    assert float(out["to_fast_start_clock"]) == 960
    assert float(out["to_fast_range_delay_clk"]) == -20
    assert float(out["to_fast_settle_clk"]) == pytest.approx(40 * math.log(20) + LATENCY, abs=3)
    assert float(out["settled"]) == 1


def test_main_rejects_bad_files(tmp_path):
    good = write_run(tmp_path / "good.txt", record())
    assert s.main([str(good), "--clocks", str(N)]) == 0
    assert s.main([str(good), "--clocks", str(N // 2)]) == 1
    assert s.main([str(tmp_path / "missing.txt"), "--clocks", str(N)]) == 1
    lines = good.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) * 3 // 5]) + "\n")
    assert s.main([str(cut), "--clocks", str(N)]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("e-", "x-", 5))
    assert s.main([str(bad), "--clocks", str(N)]) == 1
    header = tmp_path / "header.txt"
    header.write_text(good.read_text().replace("vrange", "vout2", 1))
    assert s.main([str(header), "--clocks", str(N)]) == 1
