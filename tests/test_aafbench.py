"""Post script of the aaf_alias bench (truldi.aafbench) on synthetic runs with known answers."""
import cmath
import math
import os

import numpy as np
import pytest

from truldi import aaf
from truldi import aafbench as ab

VDD = 1.8
STEPS = 200                       # time points a clock; each edge is one step
GAIN0 = 0.98                      # tone 0, from in to the sampled input
IMAGES = (1e-3, 4e-4, 2e-4, 1e-4)  # tones 1 to 4
AMP = 0.1
CURRENT = 144e-6


def phase_wave(t, period, start, stop):
    """0 to VDD, high from start to stop (fractions of the period), edges of one time step."""
    x = np.round((t / period) % 1.0 * STEPS) / STEPS
    edge = 1 / STEPS
    up = np.clip((x - start) / edge, 0, 1)
    down = np.clip((stop - x) / edge, 0, 1)
    return VDD * np.minimum(up, down)


def tone_file(path, i, rng=0, gains=(GAIN0,) + IMAGES, phase=None, amps=None, current=CURRENT,
              settle=1.0, clocks=None):
    """One tone's wrdata file: the prefilter's output sampled by the input branch in phase 1."""
    fclk = aaf.F_CLK_FAST / (1 + rng)
    period = 1 / fclk
    n = clocks if clocks is not None else ab.CLOCKS[i]
    t = np.arange(n * STEPS) * (period / STEPS)
    f = ab.tone_frequency(i, fclk)
    amp = AMP if amps is None else amps[i]
    ph = cmath.phase(complex(aaf.response(fclk / 10, rng=rng))) if phase is None else phase
    vin = amp * np.cos(2 * math.pi * f * t)
    vins = gains[i] * amp * np.cos(2 * math.pi * f * t + ph)
    p1 = phase_wave(t, period, 0.52, 0.98)
    p2 = phase_wave(t, period, 0.02, 0.48)
    # the capacitor follows ins in phase 1 (times `settle`) and keeps it until phase 2 begins; from
    # phase 2 until phase 1 it holds nothing
    x = np.round((t / period) % 1.0 * STEPS) / STEPS
    vcs = np.where((x >= 0.52) | (x < 0.02), settle * vins, 0.0)
    iaaf = np.full_like(t, current)
    cols = np.column_stack([t, vin, vins, vcs, p1, p2, iaaf])
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" ".join(ab.COLUMNS) + "\n")
        np.savetxt(fh, cols, fmt="%.10e")


PARTS_TT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "aaf_parts_tt.txt")


def write_run(folder, parts=True, **kw):
    for i in range(ab.TONES):
        tone_file(os.path.join(folder, f"aaf_tone{i}.txt"), i, **kw)
    if parts:
        with open(PARTS_TT, encoding="ascii") as src, \
                open(os.path.join(folder, "run.log"), "w", encoding="ascii") as fh:
            fh.write("Circuit: * aaf_alias\n" + src.read() + "ngspice-45 done\n")


def test_known_answer_fast(tmp_path):
    write_run(tmp_path)
    figs = ab.run(str(tmp_path), None)
    assert figs["aaf_alias_db"] == pytest.approx(20 * math.log10(GAIN0 / 1e-3), abs=0.01)
    for i, g in enumerate(IMAGES, start=1):
        assert figs[f"aaf_alias_tone{i}_db"] == pytest.approx(20 * math.log10(GAIN0 / g), abs=0.02)
    assert figs["aaf_gain_fc_db"] == pytest.approx(20 * math.log10(GAIN0), abs=0.002)
    assert figs["aaf_gain_db"] == pytest.approx(20 * math.log10(GAIN0) - aaf.GAIN_TT_DB[0], abs=0.002)
    assert figs["aaf_current_ua"] == pytest.approx(144.0, rel=1e-6)
    assert figs["aaf_settle_pct"] == pytest.approx(0.0, abs=0.01)


def test_known_answer_slow_and_the_tt_table(tmp_path):
    write_run(tmp_path, rng=1)
    tones = [ab.analyse_tone(ab.read_tone(os.path.join(tmp_path, f"aaf_tone{i}.txt")), i, None)
             for i in range(ab.TONES)]
    assert {tn["rng"] for tn in tones} == {1}
    figs = ab.figures(tones, gain_tt_db={0: 0.0, 1: -0.5})
    assert figs["aaf_gain_db"] == pytest.approx(20 * math.log10(GAIN0) + 0.5, abs=0.002)
    assert figs["aaf_alias_db"] == pytest.approx(20 * math.log10(GAIN0 / 1e-3), abs=0.01)


def test_worst_image_in_either_order(tmp_path):
    write_run(tmp_path, gains=(GAIN0,) + tuple(reversed(IMAGES)))
    figs = ab.run(str(tmp_path), 0)
    assert figs["aaf_alias_db"] == pytest.approx(20 * math.log10(GAIN0 / 1e-3), abs=0.01)
    assert figs["aaf_alias_tone4_db"] == pytest.approx(figs["aaf_alias_db"])
    assert figs["aaf_alias_tone1_db"] == pytest.approx(20 * math.log10(GAIN0 / 1e-4), abs=0.05)


def test_a_factor_of_two_shows(tmp_path):
    write_run(tmp_path, gains=(2 * GAIN0 / 2.5,) + tuple(2 * g for g in IMAGES))
    figs = ab.run(str(tmp_path), 0)
    assert figs["aaf_gain_fc_db"] == pytest.approx(20 * math.log10(2 * GAIN0 / 2.5), abs=0.002)
    assert figs["aaf_alias_db"] == pytest.approx(20 * math.log10(GAIN0 / 2.5e-3), abs=0.01)


def test_settle_reads_the_end_of_phase_1(tmp_path):
    write_run(tmp_path, settle=1.003)
    figs = ab.run(str(tmp_path), 0)
    assert figs["aaf_settle_pct"] == pytest.approx(0.3, abs=0.01)


def test_sampling_on_the_wrong_edge_fails(tmp_path):
    # p1 swapped with p2: the samples fall where the capacitor holds nothing
    write_run(tmp_path)
    for i in range(ab.TONES):
        path = os.path.join(tmp_path, f"aaf_tone{i}.txt")
        d = np.loadtxt(path, skiprows=1)
        d[:, [4, 5]] = d[:, [5, 4]]
        with open(path, "w", encoding="ascii") as fh:
            fh.write(" ".join(ab.COLUMNS) + "\n")
            np.savetxt(fh, d, fmt="%.10e")
    with pytest.raises(ab.BenchError, match="gain"):
        ab.run(str(tmp_path), 0)


def test_a_swapped_sign_fails(tmp_path):
    ph = cmath.phase(complex(aaf.response(465e3))) + math.pi
    write_run(tmp_path, phase=ph)
    with pytest.raises(ab.BenchError, match="phase"):
        ab.run(str(tmp_path), 0)


def test_unequal_tones_fail(tmp_path):
    write_run(tmp_path, amps=(AMP, AMP, AMP * 1.2, AMP, AMP))
    with pytest.raises(ab.BenchError, match="tone 2"):
        ab.run(str(tmp_path), 0)


def test_wrong_mode_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(ab.BenchError, match="clock period"):
        ab.run(str(tmp_path), 1)


def test_negative_current_fails(tmp_path):
    write_run(tmp_path, current=-CURRENT)
    with pytest.raises(ab.BenchError, match="current"):
        ab.run(str(tmp_path), 0)


def test_short_run_fails(tmp_path):
    write_run(tmp_path)
    tone_file(os.path.join(tmp_path, "aaf_tone3.txt"), 3, clocks=15)
    with pytest.raises(ab.BenchError, match="edges of p1"):
        ab.run(str(tmp_path), 0)


@pytest.mark.parametrize("damage", ["missing", "header", "word", "fields", "order", "empty", "nan"])
def test_garbled_input_fails_with_no_figure(tmp_path, capsys, damage, damage_table):
    write_run(tmp_path)
    damage_table(os.path.join(tmp_path, "aaf_tone2.txt"), damage, 100,
                 header="time vin vcs vins vp1 vp2 iaaf")
    assert ab.main([str(tmp_path), "--rng", "0"]) == 1
    assert " = " not in capsys.readouterr().out


def figure(out, name):
    found = [ln.split(" = ")[1] for ln in out.splitlines() if ln.startswith(f"{name} = ")]
    assert len(found) == 1, name
    return float(found[0])


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RNG", "0.0")
    assert ab.main([]) == 0
    out = capsys.readouterr().out
    for name in ("aaf_alias_db", "aaf_gain_db", "aaf_current_ua", "aaf_settle_pct", "aaf_model_db",
                 "aaf_model_diff_db"):
        assert f"{name} = " in out
    monkeypatch.setenv("SIGNOFF_RNG", "1")
    assert ab.main([]) == 1


def test_no_model_leaves_out_the_model_alone(tmp_path, capsys):
    write_run(tmp_path, gains=(GAIN0, 2e-3) + IMAGES[1:])
    assert ab.main([str(tmp_path), "--rng", "0", "--no-model"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "aaf_alias_db") == pytest.approx(53.80, abs=0.01)
    assert "aaf_model" not in out
    # the parts lines are still checked
    path = os.path.join(tmp_path, "run.log")
    with open(path, encoding="ascii") as fh:
        text = fh.read()
    with open(path, "w", encoding="ascii") as fh:
        fh.write(text.replace("unit_ff 19.845", "unit_ff 19.8x45"))
    assert ab.main([str(tmp_path), "--rng", "0", "--no-model"]) == 1


def test_model_figures_known_answer(tmp_path, capsys):
    """The tt parts and the drawn wiring give the model 62.77 dB in the fast mode; against synthetic
    transistors of 20 log10(0.98 / 2e-3) = 53.80 dB the difference is +8.97 dB, and against 79.82 dB
    (a tenth of each image) -17.05 dB: the model less the transistors, in either order."""
    write_run(tmp_path, gains=(GAIN0, 2e-3) + IMAGES[1:])
    assert ab.main([str(tmp_path), "--rng", "0"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "aaf_alias_db") == pytest.approx(53.80, abs=0.01)
    assert figure(out, "aaf_model_db") == pytest.approx(62.77, abs=0.01)
    assert figure(out, "aaf_model_diff_db") == pytest.approx(8.97, abs=0.02)
    other = tmp_path / "other"
    other.mkdir()
    write_run(str(other), gains=(GAIN0,) + tuple(g / 10 for g in IMAGES))
    assert ab.main([str(other), "--rng", "0"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "aaf_alias_db") == pytest.approx(79.82, abs=0.01)
    assert figure(out, "aaf_model_diff_db") == pytest.approx(62.77 - 79.82, abs=0.02)


def test_model_figures_slow_mode(tmp_path, capsys):
    """The slow mode's own follower: 61.58 dB at the tt parts and the drawn wiring."""
    write_run(tmp_path, rng=1)
    assert ab.main([str(tmp_path), "--rng", "1"]) == 0
    assert figure(capsys.readouterr().out, "aaf_model_db") == pytest.approx(61.58, abs=0.01)


@pytest.mark.parametrize("damage", ["no log", "no parts line", "garbled", "failed run", "one mode"])
def test_missing_or_garbled_parts_give_no_figure(tmp_path, capsys, damage):
    write_run(tmp_path, parts=damage != "no log")
    path = os.path.join(tmp_path, "run.log")
    if damage != "no log":
        with open(path, encoding="ascii") as fh:
            text = fh.read()
        if damage == "no parts line":
            text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("aaf_parts "))
        elif damage == "garbled":
            text = text.replace("unit_ff 19.845", "unit_ff 19.8x45")
        elif damage == "failed run":
            text += "aaf_parts: no operating point in mode 1\n"
        elif damage == "one mode":
            text = "\n".join(ln for ln in text.splitlines() if "rng 1" not in ln)
        with open(path, "w", encoding="ascii") as fh:
            fh.write(text)
    assert ab.main([str(tmp_path), "--rng", "0"]) == 1
    assert " = " not in capsys.readouterr().out


def test_tone_frequencies():
    assert [ab.tone_frequency(i, 4.65e6) for i in range(5)] == pytest.approx(
        [465e3, 4.185e6, 5.115e6, 8.835e6, 9.765e6])
    assert [ab.tone_frequency(i, 4.65e6) for i in range(1, 5)] == pytest.approx(aaf.images(4.65e6))
    with pytest.raises(ab.BenchError):
        ab.tone_frequency(5, 4.65e6)
