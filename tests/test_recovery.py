"""Known answers of the recovery post script (truldi.recovery)."""
import numpy as np
import pytest

from tests.test_fit import write_run
from truldi import recovery as r

N = 800
n = np.arange(N)


def ringing(tau, amp=0.5, offset=5e-3, phase=0.3):
    return amp * np.exp(-n / tau) * np.cos(2 * np.pi * n / 10 + phase) + offset


def test_own_time_constant():
    """The slowest pole of the ideal filter: about 80 clocks (91 on the earlier counts; R14 quotes
    about 80 to 90)."""
    assert r.own_tau_clk() == pytest.approx(80.2, abs=1.5)


@pytest.mark.parametrize("tau", [60.0, 90.0, 120.0])
def test_known_decay(tau):
    f = r.analyse(ringing(tau), tau_own=90.0)
    assert f["tau_clk"] == pytest.approx(tau, rel=0.03)
    assert f["final_mv"] == pytest.approx(5.0, abs=0.05)
    assert f["peak_mv"] == pytest.approx(500.0 * np.cos(0.3), rel=0.01)


def test_own_rate_recovers_and_twice_slower_does_not():
    assert r.analyse(ringing(90.0), tau_own=90.0)["recovered"] == 1
    slow = r.analyse(ringing(180.0, amp=0.09), tau_own=90.0)
    assert slow["tau_ratio"] == pytest.approx(2.0, rel=0.05)
    assert slow["recovered"] == 0


def test_quiet_from_skips_the_burst():
    """A burst that is still driving up to clock 40 is left out of the fit."""
    y = ringing(90.0)
    y[:40] = 0.7 * np.sin(2 * np.pi * n[:40] / 10)
    f = r.analyse(y, quiet_from=40, tau_own=90.0)
    assert f["tau_clk"] == pytest.approx(90.0, rel=0.03)


@pytest.mark.parametrize("where", [-45, -5])
def test_end_deviation_anywhere_in_the_tail(where):
    y = ringing(90.0)
    y[where] += 3e-3
    f = r.analyse(y, tau_own=90.0)
    assert f["end_dev_mv"] == pytest.approx(3.0, abs=0.2)
    assert f["recovered"] == 0


def test_growing_fails():
    y = 1e-3 * np.exp(n / 150.0) * np.cos(2 * np.pi * n / 10)
    with pytest.raises(r.RecoveryError):
        r.analyse(y, tau_own=90.0)


def test_stuck_at_a_rail_fails():
    with pytest.raises(r.RecoveryError):
        r.analyse(np.full(N, 0.8), tau_own=90.0)


def test_main_reads_a_run_and_rejects_bad_files(tmp_path, capsys):
    y = ringing(90.0)
    good = write_run(tmp_path / "good.txt", np.zeros(N), y)
    assert r.main([str(good), "--fclk", "4.65e6"]) == 0
    out = capsys.readouterr().out
    assert "tau_clk = " in out and "recovered = 1" in out
    assert r.main([str(tmp_path / "missing.txt"), "--fclk", "4.65e6"]) == 1
    cut = tmp_path / "cut.txt"
    lines = good.read_text().splitlines()
    cut.write_text("\n".join(lines[: len(lines) * 3 // 5]) + "\n")
    assert r.main([str(cut), "--fclk", "4.65e6"]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("e-", "x-", 5))
    assert r.main([str(bad), "--fclk", "4.65e6"]) == 1


def test_plot_writes_a_png(tmp_path):
    y = ringing(90.0)
    out = tmp_path / "recovery.png"
    r.plot(y, r.analyse(y, tau_own=90.0), 0, str(out), "known decay")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
