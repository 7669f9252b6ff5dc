# Noise and dynamic range

Truldi's dynamic range in fast mode is estimated at 46.5 to 49.0 dB over the four corners, against the
stretch row's 60 dB. The row is printed and gates nothing, and it stays unmet. Design review R6 expected
about 52 dB from the sampled kT/C alone. The kT/C part comes out close to R6's figure, but the
amplifiers add more than that again. The wideband white noise of the OTAs and buffers is sampled once
a phase and folds into the band from closed-loop bandwidths far above the clock (fold-over factors of
3 to 43 at tt).

Every figure here is an estimate from .noise plus sampled kT/C, because ngspice has no periodic noise
analysis and its devices are silent in transient. The amplifiers' noise comes from the schematic
leaves (the xschem netlists of ota, buffer, bias and tgate) at the corner, and every noise gain comes
from the charge model (truldi.scnet) with the product's capacitor counts. Neither the resonator
netlists nor the extracted resonator_out are simulated by this bench.

## How the estimate is made

The `noise` command bench (`python3 -m truldi.noise`, row dynamic_range) runs two ngspice decks at the
corner and then works in the charge model.

**Sampled kT/C.** Each switched capacitor (the nine branch capacitors and both Cc) samples kT/C at the
end of each phase. We put that noise in series with its bottom plate in the charge model, as a fresh
value every phase, and the exact charge equations carry it to the output. In the transfer phase the
OTA is taken to hold its virtual ground, as in the usual 2kT/C a clock. The unit capacitance and the
temperature are the corner's (19.85 fF at tt, 23.48 fF at the high capacitor corners, 16.61 fF at the
low one).

**Amplifiers.** Each OTA runs in its integrator's configuration in both phases (feedback, virtual
ground and output loads from truldi.loads, as ota_loop uses them), and each buffer in its hold phase,
driving Cc and its resting capacitors through noiseless resistors equal to the switches' on-resistance
at the corner. From the .noise of each case we take the density sampled at the end of that phase,
which is the output density over the square of the closed-loop gain at the centre. It is
input-referred, and the charge model takes it as that amplifier's offset input in that phase. Two parts
reach the band:

- the band itself (white and flicker), which is the same noise in both phases and adds coherently with
  the half-clock delay between the samples;
- every alias at |f + k fclk| (k not zero), swept to 10 GHz, which adds in power. This is the sampling
  fold-over of the white part, roughly twice the closed-loop noise bandwidth over the clock.

An OTA's virtual ground reaches the capacitors that rest on its buffer through the buffer and its
switches, so the buffer's own transfer (an ac run of the same case) is applied on that path. That
matters for the L integrators in phase 1, whose outputs nothing samples. Their OTA noise leaves only
through the buffer. Other switches between an amplifier and the capacitors that sample it are left out,
and each phase's configuration is taken as if it stood for ever. Both choices overstate the folded part.

**Bias.** Every amplifier case runs a second time on quiet copies of the bias lines (the lines through
a noiseless 1 GOhm into 1 F), and the difference is the bias's part. One set of lines feeds every
amplifier, so in each phase the parts of the OTAs add through their complex noise gains, as do those of
the buffers. The two kinds then add in amplitude, taking the worse sign. The same run shows that the
bias's res_high_po R1 makes thermal noise in .noise: it gives 2.9 to 4.1% of the noise power on vbn in
the band (bias_r1_pct).

**Prefilter (design review R21).** The prefilter's output at `ins` is sampled once a clock by the
input branch, so every band k fclk +- (fc +- 15 kHz) folds onto the passband. The bench runs .noise of
the prefilter with its bias and the input branch's 11 units hanging on `ins` (benches/noise_aaf.sp,
the source's 1 kOhm noiseless), sums its output density at |f + k fclk| for every k with an alias below
10 GHz, and drives the sum through the charge model's response from the input
(`truldi.noise.prefilter_psd`). It prints how far the aliases had to be taken: every band past k = 18
adds under 1% of the sum at tt (run H of doc/datasheet.md), and 0.29 to 0.57% of the output noise
power over the corners is the prefilter's. The result is an estimate like the rest, and the row `aaf_noise` judges
its share of the output noise power (at most 10%).

**Convention.** The signal is a 200 mV peak sine at the centre, so its rms is 141.4 mV. The noise is
the rms of the output samples at the end of phase 1 from 450 to 480 kHz (fclk/10 plus and minus
15 kHz), and dr_db = 20 log10(141.4 mV / noise). The hold's sinc shapes signal and noise alike and is
left out.

## Results

Run: `signoff sim signoff/truldi.toml noise --corner tt,ss_cold,ss_hot,ff_cold -j 2` on a clean
tree of commit a05dd38 (netlists rebuilt), 2026-12-22 06:43 UTC. Each corner took about 1 to 1.5
minutes with two at once. The figures are rms output noise in 30 kHz, and every one is an estimate from
.noise plus sampled kT/C, fast mode, schematic leaves and charge model.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| noise_ktc_uv | 305.0 | 257.5 | 306.3 | 306.1 |
| noise_ota_uv | 476.1 | 373.4 | 474.1 | 480.5 |
| noise_buffer_uv | 307.8 | 198.4 | 279.8 | 328.8 |
| noise_bias_uv | 110.9 | 73.6 | 92.4 | 124.8 |
| noise_total_uv | 653.2 | 500.5 | 636.7 | 669.6 |
| dr_db (row: at least 60) | 46.71 | 49.02 | 46.93 | 46.49 |

![noise breakdown](noise_breakdown.png)

At tt the shares of the noise power are 22% kT/C, 53% OTAs, 22% buffers and 3% bias. The two Cc
carry 62% of the kT/C power (159 and 179 uV). The signal capacitors alone give 189 uV, so the
compensation costs kT/C as well as amplifier noise. Of the amplifiers' 567 uV, the band itself
(flicker included) accounts for 105 uV and the rest is folded white noise. ss_cold is the quietest
corner, since it is cold, its capacitors are high and its slower switches (1.15 kOhm against 0.46 kOhm
at tt) narrow the buffers' noise bandwidth.

The amplifier cases at tt, input-referred:

| case | phase | density at 465 kHz (nV/rtHz) | white (nV/rtHz) | flicker corner (MHz) | sampled (uV rms) | fold-over |
|---|---|---|---|---|---|---|
| OTA L1 | 1 (hold) | 13.87 | 7.99 | 1.05 | 135.0 | 39.5 |
| OTA L1 | 2 (transfer) | 13.75 | 7.92 | 1.05 | 63.7 | 8.1 |
| OTA C1 | 1 (transfer) | 13.84 | 7.96 | 1.05 | 91.6 | 17.7 |
| OTA C1 | 2 (hold) | 13.72 | 7.90 | 1.05 | 48.1 | 4.1 |
| OTA C2 | 1 (transfer) | 13.84 | 7.97 | 1.05 | 70.7 | 10.1 |
| OTA C2 | 2 (hold) | 13.74 | 7.92 | 1.05 | 44.5 | 3.4 |
| OTA L2 | 1 (hold) | 13.95 | 8.03 | 1.05 | 140.5 | 42.5 |
| OTA L2 | 2 (transfer) | 13.78 | 7.93 | 1.05 | 65.9 | 8.7 |
| buffer bufl_in | 1 | 4.24 | 4.06 | 0.06 | 32.2 | 23.7 |
| buffer bufl_out | 1 | 4.24 | 4.06 | 0.06 | 35.2 | 28.5 |
| buffer bufc_in | 2 | 4.24 | 4.06 | 0.06 | 34.1 | 26.7 |
| buffer bufc_out | 2 | 4.24 | 4.06 | 0.06 | 38.3 | 34.0 |

The white floor is the least density from 2 to 100 MHz. The fold-over is the sum of the aliases over
the density at the centre, before any buffer path. The L OTAs in their hold phase have the lightest
load and the largest feedback factor (0.88), so they fold the most. The buffer then cuts that part on
its way to Cc: with the buffer's transfer left out of that path, the same files give the L OTAs 512
and 535 uV at tt in place of 255 and 280 uV. The C OTAs go the other way (145 and 147 uV without
the path, 209 and 200 uV with it). In their hold phase Cc's top plate sits on the virtual ground
itself and its bottom plate on the buffer, so whatever the buffer misses is no longer cancelled.

## The arithmetic of design review R6

R6 estimated 270 uV of 2kT/C from the signal capacitors and 360 uV with both Cc, with Ck about 2.3 pF,
which is about 52 dB. With the built counts (Ck 2.5 to 3.4 pF, Cc 1.4 and 1.9 Ck) the bench finds
189 uV and 305 uV. kT/C alone would therefore allow 53.3 dB at tt. Reaching 60 dB needs 141 uV in all,
which is 21 times less noise power than the 653 uV at tt. Bringing the kT/C part alone down to 141 uV
would take 4.7 times every capacitor. At the same settling that needs about 4.7 times the amplifiers'
current, some 29 mW against the 8 mW of the power row (a hand scaling of the 6.11 mW that
filter_fast reads at tt, not run). The folded amplifier noise would have to fall as far, and it falls only with more load
capacitance or less bandwidth at the same gm. R6 planned the row as printed and unmet for this
reason.

## What was not run

- Slow mode (range = 1, 2.325 MHz) was not run. The row is in fast mode.
- Mismatch was not run, nor the extracted resonator_out. The bench uses no resonator netlist.
- The folded amplifier noise is overstated (see above), so the dynamic range is likely somewhat
  above dr_db. kT/C alone, 257 to 306 uV, caps it at 53.3 dB at tt.
- The bias's part sums the amplifiers with their noise in phase, which makes it a bound.
