"""Known answers of the model's prefilter (model/aaf.sv) through the ported top (model/truldi.sv):
its gain at fc and at the images against the design module's response, the corner scales, the
sweep, the figures read and printed, and inputs that must fail."""
from __future__ import annotations

import math
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from truldi import aaf, aafparts, alias, design, model
from truldi.alias import AliasError

FAST = design.F_CLK_FAST
SLOW = design.F_CLK_SLOW
ROOT = model.ROOT


def butterworth(f_cut=883.5e3, r_ohm=100e3):
    """{section: (R1, R2, C1, C2)} of a fourth-order Butterworth lowpass of two unity-gain
    Sallen-Key sections at f_cut, equal resistors: sqrt(C1 C2) = 1 / (w0 R), C1 / C2 = 4 Q^2.
    The tests' own values, so that their answers stand whatever truldi.aaf's design is."""
    out = {}
    for k, q in (("a", 1 / (2 * math.cos(3 * math.pi / 8))), ("b", 1 / (2 * math.cos(math.pi / 8)))):
        root = 1 / (2 * math.pi * f_cut * r_ohm)
        out[k] = (r_ohm, r_ohm, root * 2 * q, root / (2 * q))
    return out


BUTTERWORTH = butterworth()


def with_prefilter(**kw):
    return replace(model.ideal(gain=1e9), prefilter=model.Prefilter(values=BUTTERWORTH, **kw))


def ideal_response(f, r_scale=1.0, c_scale=1.0, rng=0, r_source=aaf.R_SOURCE):
    return aaf.response(f, r_scale, c_scale, rng, r_source=r_source, values=BUTTERWORTH)


def db(x):
    return 20 * math.log10(x)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("vvp"))


WORST = [465e3, 4.185e6]            # fc and the worst image
HARDEST = [465e3, 4.185e6, 9.765e6]  # and the image of the fewest samples a period


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("fclk,rng", [(FAST, 0), (SLOW, 1)])
def test_nominal_rejection_is_the_design_figure(tmp_path, vvp, fclk, rng):
    """The ideal prefilter at nominal R and C with the source's 1 kOhm: about 54 dB in both modes,
    the design module's figure within 0.001 dB, and every tone within 0.001 dB of its response."""
    got, gains = alias.alias_rejection(with_prefilter(), tmp_path, fclk, rng, vvp)
    ref = aaf.alias_rejection_db(lambda f: ideal_response(f, rng=rng), fclk)
    assert got == pytest.approx(54.12, abs=0.05)
    assert got == pytest.approx(ref, abs=1e-3)
    for f, g in gains.items():
        assert db(g) == pytest.approx(db(abs(ideal_response(f, rng=rng))), abs=1e-3)


def test_ff_cold_rejection(tmp_path, vvp):
    """R and C both at 0.877 of nominal: about 45 dB (the design module's 45.03)."""
    got, _ = alias.alias_rejection(with_prefilter(r_scale=0.877, c_scale=0.877), tmp_path, FAST, 0,
                                   vvp)
    assert got == pytest.approx(45.03, abs=0.05)


@pytest.mark.parametrize("r_scale,c_scale", [(0.8, 1.0), (1.0, 0.8)])
def test_each_scale_reaches_its_own_elements(tmp_path, vvp, r_scale, c_scale):
    """r_scale leaves the source's 1 kOhm as it is and c_scale does not, so the two orders differ
    (by 0.04 dB at 4.185 MHz), and each matches the design module's response."""
    gains = alias.alias_gains(with_prefilter(r_scale=r_scale, c_scale=c_scale), tmp_path, FAST, 0,
                              vvp, tones=WORST)
    for f, g in gains.items():
        ref = abs(ideal_response(f, r_scale, c_scale))
        assert db(g) == pytest.approx(db(ref), abs=2e-3)
    swapped = abs(ideal_response(4.185e6, c_scale, r_scale))
    assert abs(db(gains[4.185e6]) - db(swapped)) > 0.02


def test_range_doubles_the_capacitors(tmp_path, vvp):
    """range high at the fast clock: the response with every capacitor doubled, 24 dB an octave
    further down at the image, not the fast mode's. The prefilter then settles over twice as many
    clocks, so it is given twice the settling clocks."""
    gains = alias.alias_gains(with_prefilter(), tmp_path, FAST, 1, vvp, settle=2 * alias.IMAGE_SETTLE,
                              tones=WORST)
    for f, g in gains.items():
        assert db(g) == pytest.approx(db(abs(ideal_response(f, rng=1))), abs=2e-3)
    assert db(gains[4.185e6]) < db(abs(ideal_response(4.185e6))) - 20


def test_source_resistance_is_in_series(tmp_path, vvp):
    """Without the source's resistance the model follows ideal_response(r_source=0), which lies
    0.03 dB from the response with it at 4.185 MHz."""
    gains = alias.alias_gains(with_prefilter(r_source=0.0), tmp_path, FAST, 0, vvp, tones=WORST)
    g = gains[4.185e6]
    assert db(g) == pytest.approx(db(abs(ideal_response(4.185e6, r_source=0.0))), abs=2e-3)
    assert abs(db(g) - db(abs(ideal_response(4.185e6)))) > 0.01


def test_amplifier_pole_known_answer(tmp_path, vvp):
    """Followers of 20 MHz: the model follows prefilter_response within 0.002 dB at every tone;
    the rejection is 56.17 dB against 54.12 with ideal followers, and fc rises 0.335 dB."""
    pre = model.Prefilter(values=BUTTERWORTH, ft_fast=20e6)
    got, gains = alias.alias_rejection(replace(model.ideal(gain=1e9), prefilter=pre), tmp_path,
                                       FAST, 0, vvp)
    for f, g in gains.items():
        assert db(g) == pytest.approx(db(abs(alias.prefilter_response(f, pre, 0))), abs=2e-3)
    assert got == pytest.approx(56.17, abs=0.02)
    assert db(gains[465e3]) == pytest.approx(0.335, abs=0.002)


def test_prefilter_response_is_the_design_response_with_ideal_followers():
    f = np.array([1e3, 465e3, 883.5e3, 4.185e6, 9.765e6])
    for rng in (0, 1):
        pre = model.Prefilter(values=BUTTERWORTH, r_scale=1.1, c_scale=0.9)
        assert np.allclose(alias.prefilter_response(f, pre, rng),
                           ideal_response(f, 1.1, 0.9, rng), rtol=1e-12)
    # the slow follower is taken in the slow mode, the fast one in the fast mode
    pre = model.Prefilter(values=BUTTERWORTH, ft_fast=20e6, ft_slow=1e6)
    assert abs(alias.prefilter_response(465e3, pre, 0)) < 1.05
    assert abs(alias.prefilter_response(232.5e3, pre, 1)) > 1.1


def test_out_is_the_switched_capacitor_part_on_ins(tmp_path, vvp):
    """Through the pins, out is the switched-capacitor part's impulse response applied to the
    sequence of ins, one clock late (v2 is read before the new sample enters), to 1e-9: the
    input branch takes the prefilter's sample at the end of phase 1. So an image, whose samples
    are those of a tone at fc, reaches out with the gain at fc, and the rejection at out is the
    rejection at ins."""
    p = with_prefilter()
    h = model.impulse_response(p, tmp_path)
    ins, out = model.tone_run(p, tmp_path, [(4.185e6, 1.0), (0.2e6, 0.1)], FAST, 0, 150, vvp=vvp)
    assert ins[0] == 0.0 and np.max(np.abs(ins)) > 0.05
    assert np.allclose(out, np.convolve(h, ins)[:len(ins)], rtol=1e-9, atol=1e-13)
    assert not np.allclose(out, np.convolve(h[1:], ins)[:len(ins)], rtol=1e-3, atol=1e-6)


def test_without_the_prefilter_in_reaches_the_input_branch(tmp_path, vvp):
    """aaf_on 0: ins is the tone itself at each falling edge, a unit amplitude at any image."""
    p = with_prefilter(on=False)
    ins, _ = model.tone_run(p, tmp_path, [(4.185e6, 1.0)], FAST, 0, 30, vvp=vvp)
    assert alias.tone_amplitudes(ins, [0.9])[0] == pytest.approx(1.0, abs=1e-9)


# ---------------------------------------------------------------- convergence
@pytest.fixture(scope="module")
def at_64_steps(tmp_path_factory, vvp):
    folder = tmp_path_factory.mktemp("steps")
    return {ft: alias.alias_gains(with_prefilter(ft_fast=ft), folder, FAST, 0, vvp, tones=HARDEST)
            for ft in (0.0, 20e6)}


def test_halving_the_step(tmp_path, vvp, at_64_steps):
    """32 steps a clock against the model's 64, ideal and 20 MHz followers: fc and the worst image
    move by less than 2e-4 dB, so the rejection by less than 0.001 dB, and the 9.765 MHz image
    (13 steps a period at 64) by less than 0.005 dB (0.0035 dB with the followers)."""
    for ft, base in at_64_steps.items():
        other = alias.alias_gains(with_prefilter(ft_fast=ft, steps=32), tmp_path, FAST, 0, vvp,
                                  tones=HARDEST)
        for f, limit in zip(HARDEST, (2e-4, 2e-4, 5e-3)):
            assert db(other[f]) == pytest.approx(db(base[f]), abs=limit)


def test_longer_settling_moves_nothing(tmp_path, vvp):
    """At ss_hot's scales (the slowest prefilter), twice the settling clocks move neither the
    worst image nor the weakest (2 fclk + fc, 72 dB down) by 0.001 dB."""
    p = with_prefilter(r_scale=1.17, c_scale=1.18)
    tones = [4.185e6, 9.765e6]
    base = alias.alias_gains(p, tmp_path, FAST, 0, vvp, tones=tones)
    longer = alias.alias_gains(p, tmp_path, FAST, 0, vvp, settle=2 * alias.IMAGE_SETTLE, tones=tones)
    for f in base:
        assert db(longer[f]) == pytest.approx(db(base[f]), abs=1e-3)


# ---------------------------------------------------------------- sweep
def test_sweep_zones_never_share_an_alias():
    for zone in alias.sweep_zones(FAST):
        folded = np.sort(alias.aliased(zone, FAST))
        assert np.min(np.diff(folded)) > FAST / alias.SWEEP_RECORD * 0.99
        assert folded[0] > 0 and folded[-1] < FAST / 2
    every = np.concatenate(alias.sweep_zones(FAST))
    assert every.min() == pytest.approx(FAST / alias.SWEEP_RECORD)
    assert every.max() < 2 * FAST
    assert np.isclose(every, 465e3).any() and np.isclose(every, 4.185e6).any()
    with pytest.raises(AliasError):
        alias.sweep_zones(FAST, record=201)


def test_aliased_known_answers():
    assert alias.aliased([465e3, 4.185e6, 5.115e6, 8.835e6, 9.765e6], FAST) == \
        pytest.approx([465e3] * 5)
    assert alias.aliased(2.0e6, FAST) == pytest.approx(2.0e6)
    assert alias.aliased(3.0e6, FAST) == pytest.approx(1.65e6)


def test_many_tones_at_once_give_each_tone_alone(tmp_path, vvp):
    """Superposition: twelve tones of one zone in one run give each the gain it has alone,
    within 1e-4 dB, and the design module's response within 0.002 dB."""
    p = with_prefilter()
    record = 40
    zone = alias.sweep_zones(FAST, record)[1][::2][:12]
    ins, _ = model.tone_run(p, tmp_path, [(f, 1.0) for f in zone], FAST, 0, 40 + record, vvp=vvp)
    together = alias.tone_amplitudes(ins[40:], np.array(zone) / FAST)
    for f, g in list(zip(zone, together))[::4]:
        alone, _ = model.tone_run(p, tmp_path, [(f, 1.0)], FAST, 0, 40 + record, vvp=vvp)
        assert db(g) == pytest.approx(db(alias.tone_amplitudes(alone[40:], [f / FAST])[0]),
                                      abs=1e-4)
    assert np.allclose(20 * np.log10(together), 20 * np.log10(np.abs(ideal_response(zone))),
                       atol=2e-3)


def test_sweep_rows_and_their_file(tmp_path, vvp):
    p = with_prefilter()
    h = model.impulse_response(p, tmp_path)
    rows = alias.sweep(p, tmp_path, FAST, 0, h, vvp=vvp, record=20, settle=40)
    assert len(rows) == 4 * 9 and np.all(np.diff(rows[:, 0]) > 0)
    assert np.allclose(rows[:, 1], np.abs(ideal_response(rows[:, 0])), rtol=5e-4)
    at_fc = rows[np.isclose(rows[:, 0], 465e3)][0]
    assert at_fc[2] == pytest.approx(abs(model.response(h, [465e3], FAST)[0]), rel=1e-12)
    image = rows[np.isclose(rows[:, 0], 4.185e6)][0]
    assert image[2] == pytest.approx(at_fc[2], rel=1e-9)
    path = tmp_path / "sweep_fast.txt"
    alias.write_sweep(path, rows)
    assert np.allclose(alias.read_sweep(path), rows, rtol=1e-8)


def test_read_sweep_fails_on_bad_files(tmp_path):
    good = "".join(f"{f} 1e-1 2e-1\n" for f in range(1, 20))
    for text, why in ((good + "x 1 2\n", "not a number"), (good + "30 1\n", "not 3"),
                      (good + "5 1 1\n", "rising"), ("1 1 1\n", "rising"),
                      (good.replace("1e-1", "-1e-1", 1), "positive")):
        path = tmp_path / "s.txt"
        path.write_text(text)
        with pytest.raises(AliasError, match=why):
            alias.read_sweep(path)
    with pytest.raises(AliasError, match="no sweep"):
        alias.read_sweep(tmp_path / "none.txt")


# ---------------------------------------------------------------- reading a tone
def test_tone_amplitudes_known_answer():
    n = np.arange(60)
    y = 0.3 * np.cos(2 * np.pi * 0.1 * n + 0.4) + 0.05 * np.sin(2 * np.pi * 0.27 * n - 1.0)
    # 1.1 aliases onto 0.1 and 2.27 onto 0.27
    assert alias.tone_amplitudes(y, [1.1, 2.27]) == pytest.approx([0.3, 0.05], rel=1e-10)
    assert alias.tone_amplitudes(y, [2.27, 0.1]) == pytest.approx([0.05, 0.3], rel=1e-10)


def test_tone_amplitudes_fail():
    y = np.sin(2 * np.pi * 0.1 * np.arange(40))
    for ratios, why in (([0.1, 0.9], "one frequency"), ([1.0], "DC"), ([0.5], "half"),
                        ([0.1] * 30, "record of")):
        with pytest.raises(AliasError, match=why):
            alias.tone_amplitudes(y, ratios)
    with pytest.raises(AliasError):
        alias.tone_amplitudes(np.array([1.0, np.nan] * 20), [0.1])


# ---------------------------------------------------------------- the worst image
def test_rejection_takes_the_worst_image_in_either_order():
    fc, *images = alias.image_tones(FAST)
    gains = {fc: 1.0, images[0]: 1e-3, images[1]: 1e-4, images[2]: 1e-5, images[3]: 1e-6}
    assert alias.rejection_db(gains, FAST) == pytest.approx(60.0)
    gains = {fc: 1.0, images[0]: 1e-6, images[1]: 1e-4, images[2]: 1e-5, images[3]: 1e-3}
    assert alias.rejection_db(gains, FAST) == pytest.approx(60.0)
    gains[fc] = 0.5
    assert alias.rejection_db(gains, FAST) == pytest.approx(60.0 - db(2.0))


def test_rejection_fails_without_a_tone():
    fc, *images = alias.image_tones(FAST)
    gains = {f: 1e-3 for f in images}
    with pytest.raises(AliasError, match="no gain at 465000 Hz"):
        alias.rejection_db(gains, FAST)
    gains[fc] = 0.0
    with pytest.raises(AliasError):
        alias.rejection_db(gains, FAST)


# ---------------------------------------------------------------- the prefilter at a corner's parts
TT_PARTS = ROOT / "tests" / "cases" / "aaf_parts_tt.txt"


def tt_prefilter(**kw):
    parts = aafparts.parse_parts(TT_PARTS.read_text())
    return replace(aafparts.prefilter(parts, r_source=0.0), **kw)


@pytest.mark.parametrize("fclk,rng", [(FAST, 0), (SLOW, 1)])
def test_measured_prefilter_follows_its_equations(tmp_path, vvp, fclk, rng):
    """The prefilter of the tt parts and the drawn wiring (every element of the equations in use:
    the follower's zero, its output impedance, both outputs stepped with their wiring, the middle
    nodes' wiring and the wiring across R2, the copies): the model follows prefilter_response within
    0.01 dB at fc and fclk - fc, and within 0.2 dB at the higher images; the rejection, set by
    fclk - fc, within 0.01 dB (62.77 dB fast, 61.58 dB slow)."""
    pre = tt_prefilter()
    p = replace(model.ideal(gain=1e9, fclk=fclk), prefilter=pre)
    got, gains = alias.alias_rejection(p, tmp_path, fclk, rng, vvp)
    for i, (f, g) in enumerate(gains.items()):
        assert db(g) == pytest.approx(db(abs(alias.prefilter_response(f, pre, rng))),
                                      abs=0.01 if i < 2 else 0.2), f
    assert got == pytest.approx((62.77, 61.58)[rng], abs=0.01)


def test_stiff_outputs_take_more_steps(tmp_path, vvp):
    """Slow mode, tt parts: the outputs' stiffness asks more than 64 steps a clock, so 64 and 128
    read every tone within 0.01 dB of each other and 2 fclk + fc within 0.02 dB of
    prefilter_response. Without the wiring, whose output loads set the stiffness, 64 steps read
    2 fclk + fc more than 0.05 dB off it (the step then is the clock's 64th)."""
    tones = [232.5e3, 2.0925e6, 4.8825e6]
    base = alias.alias_gains(replace(model.ideal(gain=1e9, fclk=SLOW), prefilter=tt_prefilter()),
                             tmp_path, SLOW, 1, vvp, tones=tones)
    fine = alias.alias_gains(replace(model.ideal(gain=1e9, fclk=SLOW), prefilter=tt_prefilter(steps=128)),
                             tmp_path, SLOW, 1, vvp, tones=tones)
    for f in tones:
        assert db(fine[f]) == pytest.approx(db(base[f]), abs=0.01)
    ref = db(abs(alias.prefilter_response(tones[2], tt_prefilter(), 1)))
    assert db(base[tones[2]]) == pytest.approx(ref, abs=0.02)
    bare = tt_prefilter(loads={"a": (0.0, 0.0, 0.0, 0.0), "b": (0.0, 1.4316e-12, 0.0, 0.0)},
                        wires=model.no_wires())
    coarse = alias.alias_gains(replace(model.ideal(gain=1e9, fclk=SLOW), prefilter=bare),
                               tmp_path, SLOW, 1, vvp, tones=tones[2:])
    assert abs(db(coarse[tones[2]]) - db(abs(alias.prefilter_response(tones[2], bare, 1)))) > 0.05


def test_each_wiring_figure_reaches_the_rejection():
    """Twice any one of the drawn wiring's larger figures moves the tt rejection (62.77 dB fast) by
    more than its known answer's 0.01 dB: C1's fringe by +1.48 dB, the amplifier input's wiring by
    +1.13 dB, C2's copy's switch node by +0.62 dB, the outputs' wiring by -0.12 dB, the wiring across
    R2 by +0.10 dB and the middle nodes' by +0.04 dB. (The wiring beside the copies and C1's switch
    node move it by under 0.01 dB.)"""
    pre = tt_prefilter()

    def rejection(p):
        return alias.rejection_db({f: abs(alias.prefilter_response(f, p, 0))
                                   for f in alias.image_tones(FAST)}, FAST)

    def doubled(table, i):
        return {k: tuple(2 * x if j == i else x for j, x in enumerate(v)) for k, v in table.items()}
    base = rejection(pre)
    assert base == pytest.approx(62.77, abs=0.01)
    for name, i, move in (("c1w", 2, 1.48), ("cbr", 1, 0.10), ("cmid", 0, 0.04)):
        assert rejection(replace(pre, wires=doubled(pre.wires, i))) - base == \
            pytest.approx(move, abs=0.01), name
    for name, i, move in (("cin", 0, 1.13), ("cload", 1, -0.12), ("cs2", 3, 0.62)):
        assert rejection(replace(pre, loads=doubled(pre.loads, i))) - base == \
            pytest.approx(move, abs=0.01), name


def test_prefilter_response_reduces_to_the_one_pole_follower():
    """With no output impedance and no zero, the equations give the one-pole follower's form
    K / (1 + s (R1 + R2) C2 + s R1 C1 (1 - K) + s^2 R1 R2 C1 C2), K = 1 / (1 + s / wt)."""
    pre = model.Prefilter(values=BUTTERWORTH, ft_fast=20e6)
    f = np.array([465e3, 4.185e6, 9.765e6])
    s = 2j * np.pi * f
    k = 1 / (1 + s / (2 * np.pi * 20e6))
    h = np.ones_like(s)
    for i, sec in enumerate(aaf.SECTIONS):
        r1, r2, c1, c2 = BUTTERWORTH[sec]
        r1 = r1 + (aaf.R_SOURCE if i == 0 else 0.0)
        h = h * k / (1 + s * (r1 + r2) * c2 + s * r1 * c1 * (1 - k) + s * s * r1 * r2 * c1 * c2)
    assert np.allclose(alias.prefilter_response(f, pre, 0), h, rtol=1e-12)


def test_each_follower_figure_reaches_the_rejection():
    """Twice any one of the follower's figures moves the tt rejection (62.77 dB fast) by more than
    0.1 dB, so the known answer above catches a factor of two in any of them: ft by -1.7 dB, rout
    by +0.7 dB, cin by +0.4 dB, cout by -0.25 dB, fz by -0.19 dB."""
    pre = tt_prefilter()

    def rejection(p):
        return alias.rejection_db({f: abs(alias.prefilter_response(f, p, 0))
                                   for f in alias.image_tones(FAST)}, FAST)
    base = rejection(pre)
    assert base == pytest.approx(62.77, abs=0.01)
    for name, move in (("ft_fast", -1.72), ("rout_fast", 0.71), ("cin_fast", 0.42),
                       ("cout_fast", -0.25), ("fz_fast", -0.19)):
        assert rejection(replace(pre, **{name: 2 * getattr(pre, name)})) - base == \
            pytest.approx(move, abs=0.02), name


# ---------------------------------------------------------------- agreement
def test_model_difference_sign():
    assert alias.model_difference_db(45.0, 44.2) == pytest.approx(0.8)
    assert alias.model_difference_db(44.2, 45.0) == pytest.approx(-0.8)
    with pytest.raises(AliasError):
        alias.model_difference_db(float("inf"), 44.0)


# ---------------------------------------------------------------- marks on the plot
MODES = {"fast": FAST, "slow": SLOW}


def test_read_marks_both_forms(tmp_path):
    points = tmp_path / "points.csv"
    points.write_text("mode,freq_hz,rel_db\nfast,4185000,-44.0\nslow,2092500,-43.5\n")
    assert alias.read_marks(points, MODES) == [("fast", 4185000.0, -44.0, ""),
                                               ("slow", 2092500.0, -43.5, "")]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\naaf_alias,tt rng=0.0,44.2,dB,schematic\n"
                      "rejection,tt,32.8,dB,layout\naaf_alias,ff_cold rng=1.0,41.0,dB,schematic\n"
                      "aaf_alias,tt rng=1.0,43.0,dB,schematic\n")
    assert alias.read_marks(values, MODES) == [("fast", 4.185e6, -44.2, "tt"),
                                               ("slow", 2.0925e6, -41.0, "ff_cold"),
                                               ("slow", 2.0925e6, -43.0, "tt")]
    assert alias.read_marks(values, MODES, "tt") == [("fast", 4.185e6, -44.2, "tt"),
                                                     ("slow", 2.0925e6, -43.0, "tt")]


def test_read_marks_fails(tmp_path):
    path = tmp_path / "m.csv"
    for text, why in (("mode,freq_hz,rel_db\nfast,abc,-44\n", "garbled"),
                      ("mode,freq_hz,rel_db\nmedium,4185000,-44\n", "unknown mode"),
                      ("a,b\n1,2\n", "neither"),
                      ("row,where,value,unit,netlist\nrejection,tt,32.8,dB,layout\n", "no point"),
                      ("row,where,value,unit,netlist\naaf_alias,tt,44.2,dB,schematic\n", "garbled"),
                      ("row,where,value,unit,netlist\naaf_alias,tt rng=2,44.2,dB,schematic\n", "garbled"),
                      ("row,where,value,unit,netlist\naaf_alias,tt rng=0,high,dB,schematic\n", "garbled")):
        path.write_text(text)
        with pytest.raises(AliasError, match=why):
            alias.read_marks(path, MODES)
    with pytest.raises(AliasError, match="no file"):
        alias.read_marks(tmp_path / "none.csv", MODES)


# ---------------------------------------------------------------- inputs that must fail
def tone_args(tmp_path, lines, **extra):
    params = tmp_path / "p.par"
    params.write_text("\n".join(lines) + "\n")
    tones = tmp_path / "t.tones"
    if not tones.exists():
        tones.write_text("465000 1\n")
    args = {"params": params, "out": tmp_path / "o", "mode": "tone", "clocks": 5,
            "tones": tones, "fclk": FAST, "range": 0}
    args.update(extra)
    return [f"+{k}={v}" for k, v in args.items() if v is not None]


def run_vvp(vvp, args):
    return subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True,
                          timeout=60)


def test_bad_prefilter_parameters_fail(tmp_path, vvp):
    good = model.parameter_lines(with_prefilter())
    assert run_vvp(vvp, tone_args(tmp_path, good)).returncode == 0

    def edited(name, value):
        return [f"{name} {value}" if ln.split()[0] == name else ln for ln in good]
    for name, value, why in (("aaf_steps", "64.5", "whole number"), ("aaf_steps", "2", "4 to 1000"),
                             ("aaf_on", "2", "0 or 1"), ("aaf_c1_b", "0", "not positive"),
                             ("aaf_r_scale", "-1", "scale"), ("aaf_ft_slow", "-1", "negative"),
                             ("aaf_rout_fast", "-1", "negative"), ("aaf_cin_amp_slow", "-1", "negative"),
                             ("aaf_cload_b", "-1", "load of section 1"),
                             ("aaf_cs2_a", "-1", "load of section 0")):
        r = run_vvp(vvp, tone_args(tmp_path, edited(name, value)))
        assert r.returncode != 0, name
        assert why in r.stdout + r.stderr, name


def test_bad_tone_inputs_fail(tmp_path, vvp):
    good = model.parameter_lines(with_prefilter())
    for extra, text, why in (({"tones": None}, None, "no +tones"),
                             ({"range": 2}, None, "+range"), ({"fclk": None}, None, "no +fclk"),
                             ({}, "465000\n", "garbled"), ({}, "", "no tone"),
                             ({}, "-5 1\n", "a tone at")):
        tones = tmp_path / "t.tones"
        tones.write_text(text if text is not None else "465000 1\n")
        r = run_vvp(vvp, tone_args(tmp_path, good, **extra))
        assert r.returncode != 0, why
        assert why in r.stdout + r.stderr


def test_a_stiff_amplifier_takes_more_steps(tmp_path, vvp):
    """Four steps a clock and a 1 GHz follower: four steps would be unstable, so the model takes the
    steps that the follower's rate asks and reads fc within 0.01 dB of 64 steps a clock (0.004 dB:
    the input is still read at eight points a clock and interpolated between them)."""
    few = model.tone_run(with_prefilter(ft_fast=1e9, steps=4), tmp_path, [(465e3, 1.0)], FAST, 0, 30,
                         vvp=vvp, tag="few")[0]
    many = model.tone_run(with_prefilter(ft_fast=1e9, steps=64), tmp_path, [(465e3, 1.0)], FAST, 0, 30,
                          vvp=vvp, tag="many")[0]
    a = alias.tone_amplitudes(few[10:], [0.1])[0]
    b = alias.tone_amplitudes(many[10:], [0.1])[0]
    assert np.all(np.isfinite(few)) and db(a) == pytest.approx(db(b), abs=0.01)


def test_too_many_steps_fail(tmp_path, vvp):
    """A follower of 10 THz would ask millions of steps a clock: the model stops."""
    p = with_prefilter(ft_fast=1e13, steps=4)
    with pytest.raises(model.ModelError, match="steps a clock"):
        model.tone_run(p, tmp_path, [(465e3, 1.0)], FAST, 0, 5, vvp=vvp)


def test_undriven_range_fails(tmp_path):
    """A ported model whose range is left floating stops at the first clock."""
    params = tmp_path / "p.par"
    params.write_text("\n".join(model.parameter_lines(with_prefilter())) + "\n")
    top = tmp_path / "float_tb.sv"
    top.write_text(f"""`timescale 1ns / 1fs
module float_tb;
  real in = 0.0, out;
  logic clk = 1'b0;
  truldi #(.PARAMS("{params}")) dut(.in(in), .out(out), .clk(clk), .range());
  initial begin #100 clk = 1; #100 clk = 0; #100 $finish; end
endmodule
""")
    vvp = tmp_path / "float.vvp"
    src = [s for s in model.SOURCES if s.name != "truldi_tb.sv"] + [top]
    c = subprocess.run(["iverilog", "-g2012", "-s", "float_tb", "-o", str(vvp), *map(str, src)],
                       capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "range is" in r.stdout + r.stderr


# ---------------------------------------------------------------- the example testbench
def test_example_testbench(tmp_path):
    """examples/truldi_tone.sv as a user runs it: 10 mV at 465 kHz, ideal design and the prefilter
    of its tt parts, reads the chain's gain, the prefilter's times the switched-capacitor part's at
    fc, within 0.02 dB (its tone changes every nanosecond)."""
    params = tmp_path / "truldi_fast.par"
    assert model.main(["params", str(params)]) == 0
    vvp = tmp_path / "tone.vvp"
    src = [s for s in model.SOURCES if s.name != "truldi_tb.sv"] + [ROOT / "examples" / "truldi_tone.sv"]
    c = subprocess.run(["iverilog", "-g2012", f'-Ptruldi_tone.PARAMS="{params}"', "-o", str(vvp),
                        *map(str, src)], capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    words = r.stdout.split()
    gain = float(words[words.index("gain") + 1])
    p = model.ideal(gain=1e9)
    h = model.impulse_response(p, tmp_path)
    pre = aafparts.prefilter(aafparts.parse_parts(aaf.PARTS_TT))
    expected = db(abs(model.response(h, [465e3], FAST)[0])) + \
        db(abs(alias.prefilter_response(465e3, pre, 0)))
    assert gain == pytest.approx(expected, abs=0.02)
