"""Tests of truldi.noise: sampled kT/C, fold-over and the phase sums against hand formulas, and its
reading of ngspice's noise files."""
from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from truldi import design, noise
from truldi.scnet import SCNet

CASES = Path(__file__).resolve().parent / "cases"
KT = noise.BOLTZMANN * 300.15
FCLK = design.F_CLK_FAST


def integrator(cs=10.0, ck=100.0):
    """A lone stray-insensitive inverting integrator: Cs between the virtual ground and the input
    (held at zero) in phase 1, both plates on agnd in phase 2."""
    net = SCNet()
    net.source("in", 0)
    net.cap("ck", "vg", "out", ck)
    net.amp("ota", "agnd", "vg", "out", 1e9)
    net.cap("cs", "t", "b", cs)
    net.switch("t", "vg", 1)
    net.switch("b", "in", 1)
    net.switch("t", "agnd", 2)
    net.switch("b", "agnd", 2)
    net.cap("cl", "out", "agnd", 1.0)
    return net


# ---------------------------------------------------------------- kT/C and the charge model
@pytest.mark.parametrize("cs", [10.0, 20.0])
def test_lone_integrator_ktc_matches_hand_formula(cs):
    # out[n] = out[n-1] + (Cs/Ck)(vn2[n-1] - vn1[n]), each vn of variance kT/Cs, so the one-sided
    # density is kT Cs / (Ck^2 fclk sin^2(pi f / fclk))
    ck, unit = 100.0, 1e-15
    net = integrator(cs, ck)
    assert noise.add_ktc(net) == {"ktc_cs": cs}
    freqs = noise.band(FCLK)
    h1, h2 = noise.phase_gains(net, freqs, FCLK, out="out", phase=1)
    j = net.offsets().index("ktc_cs")
    psd = noise.ktc_psd(h1[j], h2[j], cs * unit, 300.15, FCLK)
    hand = KT * cs * unit / ((ck * unit) ** 2 * FCLK * np.sin(np.pi * freqs / FCLK) ** 2)
    assert np.allclose(psd, hand, rtol=1e-3)
    band_rms = math.sqrt(np.trapezoid(hand, freqs))
    assert noise.rms(psd, freqs) == pytest.approx(band_rms, rel=0.01)


def test_filter_ktc_sources_are_the_switched_capacitors():
    net, units = noise.noise_net()
    branches = {f"ktc_c{d}_{s}": v for (d, s), v in design.UNITS.branch.items()}
    ccs = {f"ktc_cc_{r}": v for r, v in design.UNITS.cc.items()}
    assert units == {**branches, **ccs}
    assert all(f"ktc_{name}" in net.offsets() for name in ("c3_4", "cc_out"))


def test_phase_gains_add_to_the_held_response():
    net, _ = noise.noise_net()
    freqs = np.array([455e3, 465e3, 478e3])
    h1, h2 = noise.phase_gains(net, freqs, FCLK)
    for name in ("ota_L1", "ota_C2", "bufc_out", "ktc_cc_in"):
        k = 1 + net.offsets().index(name)
        held = net.response(noise.OUTPUT, freqs, FCLK, phase=1, w_index=k)
        assert np.allclose(h1[k - 1] + h2[k - 1], held, rtol=1e-9, atol=1e-9)
        assert np.max(np.abs(h1[k - 1] - h2[k - 1])) > 1e-3     # the phases differ


def test_hold_phase_l_ota_reaches_the_output_through_its_buffer_only():
    # nothing samples the L integrators' outputs at the end of phase 1: their OTA's noise then
    # leaves through the virtual ground, the buffer and the capacitors resting on it
    net, _ = noise.noise_net()
    freqs = noise.band(FCLK)
    h1, _ = noise.phase_gains(net, freqs, FCLK)
    offsets = net.offsets()
    for ota, buffer in (("ota_L1", "bufl_in"), ("ota_L2", "bufl_out")):
        assert np.allclose(h1[offsets.index(ota)], h1[offsets.index(buffer)], rtol=1e-3)


def test_buffer_loads_from_the_wiring():
    plain = design.build_net(design.UNITS, cpar=design.CPAR, cin=design.CIN_BUF)
    assert noise.buffer_loads(plain) == {"bufl_in": (1, 266.0, 128.0), "bufc_in": (2, 266.0, 77.0),
                                         "bufl_out": (1, 213.0, 125.0), "bufc_out": (2, 213.0, 68.0)}


# ---------------------------------------------------------------- fold-over and phase sums
def single_pole(white, corner, top=noise.SWEEP_TOP_HZ):
    f = np.logspace(3, math.log10(top), 701)
    return noise.Spectrum(f, white / (1 + (f / corner) ** 2))


def test_fold_over_of_a_single_pole_is_its_noise_bandwidth_over_half_the_clock():
    white, corner = 1e-16, 20e6
    y = single_pole(white, corner)
    folded = float(y.aliases(np.array([FCLK / 10]), FCLK)[0])
    assert folded == pytest.approx(2 * (math.pi / 2 * corner) / FCLK * white, rel=0.03)


def test_band_term_adds_coherently_with_the_half_clock_delay():
    # a density that stops below the first alias: only k = 0, so h1 = 1, h2 = -1 nearly cancel
    f = np.logspace(3, 6, 301)
    y = noise.Spectrum(f, np.full(f.size, 1e-16))
    freqs = noise.band(FCLK)
    one = np.ones(freqs.size)
    psd = noise.amplifier_psd({1: noise.Route(y, one), 2: noise.Route(y, -one)}, freqs, FCLK)
    hand = 1e-16 * 4 * np.sin(np.pi * freqs / FCLK / 2) ** 2
    assert np.allclose(psd, hand, rtol=1e-6)
    same = noise.amplifier_psd({1: noise.Route(y, one), 2: noise.Route(y, one)}, freqs, FCLK)
    assert np.allclose(same, 1e-16 * 4 * np.cos(np.pi * freqs / FCLK / 2) ** 2, rtol=1e-6)


def test_buffer_route_takes_off_what_the_buffer_misses():
    f = np.logspace(3, 10, 701)
    y = noise.Spectrum(f, np.full(f.size, 1e-16))
    freqs = noise.band(FCLK)
    one = np.ones(freqs.size)
    passes = noise.Transfer(f, np.full(f.size, 2.0 + 0j), FCLK / 10)
    blocks = noise.Transfer(f, 1 / (1 + 1j * f / 1e6), FCLK / 10)
    full = noise.amplifier_psd({1: noise.Route(y, one, one, passes)}, freqs, FCLK)
    plain = noise.amplifier_psd({1: noise.Route(y, one)}, freqs, FCLK)
    cut = noise.amplifier_psd({1: noise.Route(y, one, one, blocks)}, freqs, FCLK)
    assert np.allclose(full, plain)
    assert np.all(cut < 0.2 * plain)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_kinds_add_in_amplitude_and_one_kind_through_its_gains(order):
    f = np.logspace(3, 6, 301)
    y = noise.Spectrum(f, np.full(f.size, 1e-16))
    freqs = noise.band(FCLK)
    one = np.ones(freqs.size)
    pair = [(1, "ota", noise.Route(y, one)), (1, "buffer", noise.Route(y, -one))][::order]
    assert np.allclose(noise.bias_psd(pair, freqs, FCLK), 4e-16)
    same = [(1, "ota", noise.Route(y, one)), (1, "ota", noise.Route(y, -one))][::order]
    assert np.allclose(noise.bias_psd(same, freqs, FCLK), 0.0)


# ---------------------------------------------------------------- ngspice files
@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "noise_rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, capture_output=True)
    assert done.returncode == 0
    return folder / "noise_rc.raw"


def test_ngspice_rc_noise_integrates_to_kt_over_c(rc_raw):
    out, inp = noise.read_noise(rc_raw)
    assert out.integral() == pytest.approx(KT / 1e-12, rel=0.01)
    assert math.sqrt(inp.at(1e3)) == pytest.approx(math.sqrt(4 * KT * 10e3), rel=1e-3)


def garble(raw: Path, tmp_path: Path, how: str) -> Path:
    lines = raw.read_text().splitlines()
    values = lines.index("Values:")
    if how == "cut":
        lines = lines[:-4]
    elif how == "word":
        lines[values + 5] = "\tabc"
    elif how == "nan":
        lines[values + 5] = "\tnan"
    elif how == "plot":
        lines = [ln.replace("Noise Spectral Density Curves", "AC Analysis") for ln in lines]
    elif how == "header":
        lines = [ln for ln in lines if not ln.startswith("No. Points")]
    elif how == "empty":
        lines = []
    path = tmp_path / f"{how}.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how", ["cut", "word", "nan", "plot", "header", "empty"])
def test_garbled_noise_file_fails(rc_raw, tmp_path, how):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(garble(rc_raw, tmp_path, how))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "noise_q_l1_1.raw")


def test_bias_without_resistor_noise_fails(rc_raw):
    with pytest.raises(noise.NoiseError):
        noise.bias_resistor_share(noise.read_raw(rc_raw))


def bias_parts(**thermal):
    """A bias.raw as read: total noise 2 V and each named resistor's thermal part."""
    v = {"onoise_total": np.array([2.0])}
    for name, value in thermal.items():
        v[f"onoise_total_r.xbias.{name}.x0.rbody_thermal"] = np.array([value])
    return {"plotname": "Integrated Noise", "variables": v}


@pytest.mark.parametrize("names", [("xr1",), ("x8", "x10", "x34")])
def test_bias_resistor_share_schematic_and_drawn(names):
    # schematic R1, or the drawn R1 (x8) between its two dummies (x10, x34) on vss: 0.5 V of 2 V is 6.25%
    parts = dict.fromkeys(names, 0.0)
    parts[names[0]] = 0.5
    assert noise.bias_resistor_share(bias_parts(**parts)) == pytest.approx(6.25)


def test_bias_resistor_share_of_another_cell_fails():
    raw = bias_parts()
    raw["variables"]["onoise_total_r.xbuf.xr1.x0.rbody_thermal"] = np.array([0.5])
    with pytest.raises(noise.NoiseError):
        noise.bias_resistor_share(raw)


def test_estimate_with_a_missing_case_fails(tmp_path):
    net, units = noise.noise_net()
    with pytest.raises(noise.NoiseError):
        noise.estimate(tmp_path, net, units, design.UNIT_FF, 300.15)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST", "TEMP", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert noise.main([]) == 1
    assert "dr_db" not in capsys.readouterr().out


def _flat(top_hz, level=1e-16):
    f = np.logspace(3, np.log10(top_hz), 400)
    return noise.Spectrum(f, np.full(f.size, level))


def test_prefilter_folding_of_a_flat_density():
    """A flat density up to 10 fclk folds 2 x 10 + 1 copies (k = -10..10 at the centre) onto the band,
    through |H_in| = 2; the in-band term is 1/21 of the sum."""
    fclk = design.F_CLK_FAST
    freqs = noise.band(fclk)
    y = _flat(10 * fclk + fclk / 5)
    psd, needed, inband = noise.prefilter_psd(y, np.full(freqs.size, 2.0), freqs, fclk)
    assert psd == pytest.approx(np.full(freqs.size, 4 * 21e-16), rel=1e-6)
    assert inband == pytest.approx(1 / 21, rel=1e-6)
    assert needed == 10


def test_prefilter_folding_finds_a_late_bump_either_side():
    """A density with a bump at the alias of k = +7 or of k = -7 is summed past it, whichever side."""
    fclk = design.F_CLK_FAST
    freqs = noise.band(fclk)
    for centre in (7 * fclk + fclk / 10, 7 * fclk - fclk / 10):
        f = np.unique(np.concatenate([np.logspace(3, 10, 400), centre + np.linspace(-60e3, 60e3, 121)]))
        d = np.where(np.abs(f - centre) <= 50e3, 1e-14, 1e-18)
        _, needed, _ = noise.prefilter_psd(noise.Spectrum(f, d), np.ones(freqs.size), freqs, fclk)
        assert needed == 7


def test_prefilter_folding_of_nothing_fails():
    fclk = design.F_CLK_FAST
    freqs = noise.band(fclk)
    f = np.logspace(3, 10, 100)
    with pytest.raises(noise.NoiseError):
        noise.prefilter_psd(noise.Spectrum(f, np.zeros(f.size)), np.ones(freqs.size), freqs, fclk)
