# Truldi datasheet

Truldi is a fourth-order switched-capacitor bandpass for the IF of a wearable health-monitor
receiver, in SKY130 (sky130A, 1.8 V devices). It is centred at one tenth of its clock: 465 kHz with
a 30 kHz -3 dB bandwidth from a 4.65 MHz clock, or 232.5 kHz and 15 kHz from a 2.325 MHz clock with
`range` high. The response is that of a doubly terminated 0.1 dB Chebyshev ladder on a second-order
lowpass prototype, transformed to a bandpass and built as a leapfrog of stray-insensitive lossless
discrete integrators (LDI) with bilinear terminations. Each of its two resonators carries
finite-gain compensation (reference "Monolithic IF filter in SC technique", section 3): a unity-gain
buffer on each integrator's virtual ground, one capacitor Cc and four switches make the resonator's
pole frequency and Q insensitive to the amplifiers' gain, so that single-stage folded-cascode OTAs
suffice. A fourth-order continuous-time lowpass ahead of the sampler, the prefilter `aaf`, keeps
the images at k fclk +- fc at least 49 dB below the passband. The signal path is single-ended,
with an analog ground at half the supply.

## Block diagram

```
 clk ───────► clkgen ── p1 p1b p2 p2b ───────────────────────────────────────┐ (all switches)
 range ─────► bias ──── vbn vbp vcn vcp (all amplifiers; half current when range = 1)
                                                                              │
 in ─(1 k, source)─► aaf ── ins ─► resonator_in ── i1 ───────► resonator_out ─┬──► out ─ 2 pF (load)
                     2 Sallen-Key     L1, C1, RS      ◄──── v2 ───   C2, L2, RL     │
                     sections         2 OTA + 2 buffers + Cc         2 OTA + 2 buffers + Cc
 agnd (vdd/2, from outside) ► every OTA's + input, every reference plate
```

| block | contents | source |
|---|---|---|
| aaf | the anti-aliasing prefilter: two unity-gain Sallen-Key sections (a 0.02 dB Chebyshev lowpass to 1.45 fc, -3 dB near 2 fc), res_high_po and MIM units, slow-mode copies of every capacitor, a hold capacitor at ins; 144 uA (fast, tt) | `spice/aaf.sp`, `layout/aaf.tcl`, doc/aaf.md |
| aaf_amp | two-stage Miller amplifier with a class-A output, the prefilter's follower, 73 uA (fast) | `xschem/aaf_amp.sch` |
| resonator_in | L1 and C1 integrators with the source termination RS: 2 OTAs, 2 buffers, Cc of 266 units, 33 transmission gates, 8 capacitor arrays | `spice/resonator_in.sp`, `layout/resonators.tcl` |
| resonator_out | C2 and L2 integrators with the load termination RL: 2 OTAs, 2 buffers, Cc of 213 units, 28 transmission gates, 7 capacitor arrays | `spice/resonator_out.sp`, `layout/resonators.tcl` |
| ota | folded-cascode OTA, nfet_01v8_lvt input pair, about 390 uA (fast) | `xschem/ota.sch` |
| buffer | diff-pair unity-gain buffer, the compensation amplifier, about 440 uA (fast) | `xschem/buffer.sch` |
| bias | constant-gm beta multiplier on res_high_po with its start-up; `range` halves every current | `xschem/bias.sch`, `layout/bias.tcl` |
| clkgen | cross-coupled NOR two-phase generator, non-overlapping p1 and p2 with their complements | `xschem/clkgen.sch`, `layout/clkgen.tcl` |
| truldi | the core and the prefilter: the five blocks above joined by straight tracks | `spice/truldi.sp`, `layout/truldi.tcl` |
| tgate | transmission gate, every switch of the filter | `xschem/tgate.sch` |

Every capacitor is made of cap_mim_m3_1 units of 3 x 3 um (19.85 fF at tt, simulated by the model
bench of run E), 1452 units in the resonators (about 29 pF) and 1442 in the prefilter with its amplifiers' Miller capacitors. The
integrating capacitors are 166, 129, 143 and 137 units (L1, C1, C2, L2), the counts of the ripple
study (doc/ripple.md).
Cc was searched again on the drawn virtual grounds' wiring (design review R24 in doc/design_review.rst).
The amplifiers' currents in the table are those of doc/blocks.md (schematic, tt).

## Pins

| pin | direction | description |
|---|---|---|
| in | input | signal input, referred to agnd, the prefilter's input; driven through the source's 1 kOhm (its load is in "For the system designer") |
| out | output | filter output (v2, the C2 integrator's OTA), referred to agnd; valid at the end of phase 1 |
| clk | input | clock, 4.65 MHz in the fast mode and 2.325 MHz in the slow mode, rail to rail |
| range | input | mode: low for fast, high for slow; acts on the bias only |
| agnd | input | analog ground at vdd/2, from outside, for every OTA's non-inverting input and reference plate |
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -20 | 27 | 85 | C |
| clock, fast mode (range low) | | 4.65 | | MHz |
| clock, slow mode (range high) | | 2.325 | | MHz |
| clock duty cycle (clk high) | 35 | 50 | 52.5 | % |
| agnd | | vdd/2 | | V |
| agnd source impedance at the centre | | 10 | 100 | Ohm |
| agnd decoupling at the pin | 100 | 1000 | | pF |
| source resistance at in | | 1 | | kOhm |
| load at out | | 2 | | pF |
| output amplitude for the dynamic range and THD figures | | 200 | | mV peak |

The figures below hold at the four locked corners: tt (typical devices, 1.8 V, 27 C), ss_cold (slow
devices, 1.7 V, -20 C, resistors and capacitors high), ss_hot (slow, 1.7 V, 85 C, high) and ff_cold
(fast, 1.9 V, -20 C, low). The benches drive the clock through 50 Ohm with 1 ns edges, `range`
through 1 kOhm, and agnd through 10 Ohm with 1 nF to ground.

## Modes and their pairing with the clock

The centre and the bandwidth scale with the clock, since every frequency of a switched-capacitor
filter is a fraction of it. `range` only halves the bias of every amplifier, which halves the power
and still lets each OTA settle in the slow mode's longer phase. The pairing is therefore fixed:

| mode | range | clock | centre | -3 dB bandwidth | power limit |
|---|---|---|---|---|---|
| fast | low | 4.65 MHz | 465 kHz | 30 kHz | 8 mW |
| slow | high | 2.325 MHz | 232.5 kHz | 15 kHz | 4 mW |

The other two pairings are not supported. A fast clock with `range` high leaves the OTAs short of
bandwidth, and a slow clock with `range` low wastes power. A change of mode must pass only through
the slow clock with `range` low, never through the fast clock with `range` high:

- fast to slow: lower the clock, then set `range`;
- slow to fast: clear `range`, then raise the clock.

At tt, with the core and the prefilter extracted, a change in this order leaves the output within
1% of its amplitude and 1 mV of its mean 210 clocks after the first step of the change to slow
(90 us) and 190 clocks after the first step of the change to fast (`make mode-change` on commit
6eb218b, run MC2 of doc/mode_change.md). Between the two steps the prefilter's phase at the tone
steps by 41 deg, which the filter follows with its own envelope time constant, so the amplitude
dips by up to 9.4% on the way. Before the prefilter was placed the same changes took 37 and 18
clocks. Corners and the reverse order were not run.

## No synthesised logic

Truldi has no synthesised logic. The clock comes from outside at each mode's rate, `range` acts on
the bias alone, and the two-phase generator is a transistor block. The check's logic items therefore
have nothing to judge: a self-checking bench, a reset test in Icarus, the OpenROAD flow, its slack
and a logic fault. A divide-by-two that would run both modes from one 4.65 MHz reference is the first
extension.

## Results

Every row of the specification, at the four locked corners and under mismatch, from run H: the CI
run (`.ci/run`) on a clean clone of commit 72dbab5 with an empty HOME, 2026-12-23 from 07:35 UTC, on
this 8-core machine. The gain rows are small-signal figures. Every configuration but
`signoff/truldi.toml` ended SIGNOFF PASS; the whole filter's ended SIGNOFF OPEN, because the
project's own row aaf_model_agreement is not met and stands in `signoff/pending` (below). Every
locked row is met. The table was generated with `python3 -m truldi.results` from the run's
`build/signoff/truldi/spec/values.csv`. It gives the worst figure at each corner against the limit.
For the mismatch rows it gives ten fixed-seed samples at tt, in which every capacitor unit and every
device of the core draws its own mismatch. Whole-filter figures are simulated on the whole core and
the prefilter extracted from their layout (capacitance only, `make layout-top`), with the prefilter
in the signal path, so the gain, centre, bandwidth and selectivity are those of the chain from the
pin `in` (design review R17). The model's rows read the extracted capacitors and take each block's
gain, bandwidth and DC curve from block runs of the leaf schematics at the same corner. signoff
itself labels the filter's figures "configured netlists" and the model's "schematic", because the
amplifiers' own benches are netlists. A "-" in a corner column of a mismatch row means that the row
is judged on its samples alone. Run F, which older records cite, is the CI run of commit 52ae19a,
before the prefilter and the ripple redraw; run E is that of commit 761758c, when resonator_out
alone was drawn.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | mismatch (tt) | source | run |
|---|---|---|---|---|---|---|---|---|---|
| fc_fast | -1 to 1 | % | 0.022 | -0.0489 | -0.00913 | 0.0409 |  | the whole core extracted from its layout | H |
| fc_slow | -1 to 1 | % | 0.0201 | 0.0196 | 0.00126 | 0.0672 |  | the whole core extracted from its layout | H |
| fc_fast_mismatch | -1 to 1 | % | - | - | - | - | 10 samples: mean 0.0241, sigma 0.0161, 0.0019 to 0.0475 | the whole core extracted from its layout | H |
| fc_slow_mismatch | -1 to 1 | % | - | - | - | - | 10 samples: mean 0.0198, sigma 0.013, 0.00149 to 0.0471 | the whole core extracted from its layout | H |
| bw_fast | -8 to 8 | % | 0.238 | -0.344 | -0.257 | -0.397 |  | the whole core extracted from its layout | H |
| gain_fast | -1 to 1 | dB | 0.0363 | 0.597 | 0.217 | 0.016 |  | the whole core extracted from its layout | H |
| offset | -20 to 20 | mV | - | - | - | - | 3sigma of 10 samples, mean -+ 3 sigma: -10.7 to 11.5 | the whole core extracted from its layout | H |
| rejection | >= 28 | dB | 32.1 | 32.1 | 32.1 | 32.1 |  | model, the extracted core's capacitors | H |
| power_fast | <= 8 | mW | 6.35 |  |  |  |  | the whole core extracted from its layout | H |
| power_slow | <= 4 | mW | 3.32 |  |  |  |  | the whole core extracted from its layout | H |
| model_agreement | -0.5 to 0.5 | % | -0.03 | 0.0429 | 0.00122 | -0.0501 |  | model against the transistors (the whole core extracted) | H |
| function_tt | >= 28 | dB | 31.9 |  |  |  |  | the whole core extracted from its layout | H |
| function | >= 28 | dB | 31.9 | 33 | 33.1 | 31.8 |  | the whole core extracted from its layout | H |
| ota_stability | >= 60 | deg | 77.6 | 77.9 | 78.7 | 76.8 |  | schematic | H |
| buffer_stability | >= 60 | deg | 75.8 | 74.7 | 75.3 | 72.9 |  | schematic | H |
| bias_startup | <= 10 | us | 0.0674 | 0.243 | 0.133 | 0 |  | the drawn bias extracted (signoff's extraction) | H |
| dynamic_range (stretch) | >= 60 | dB | 48.3 | 50.6 | 48.5 | 48.2 |  | estimate: .noise of the leaves (the bias extracted) plus sampled kT/C | H |
| thd (stretch) | <= -50 | dBc | -95.2 | -101 | -76.1 | -102 |  | model, the extracted core's capacitors | H |

The project's own rows (signoff/truldi.toml), each at every corner, the prefilter's in both modes
(the worst of the two in each column), with the same conventions:

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | mismatch (tt) | source | run |
|---|---|---|---|---|---|---|---|---|---|
| aaf_alias | >= 40 | dB | 62.6 | 72.8 | 71.6 | 49.6 |  | the drawn prefilter extracted, with the drawn bias and clkgen | H |
| aaf_gain | -0.3 to 0.3 | dB | 7.43e-05 | 0.102 | 0.0644 | 0.00479 |  | the drawn prefilter extracted, with the drawn bias and clkgen | H |
| aaf_stability | >= 60 | deg | 73.5 | 77.4 | 76.4 | 70.5 |  | schematic sections of the prefilter with the drawn block's extracted wiring | K, L |
| aaf_current | <= 300 | uA | 144 |  |  |  |  | the drawn prefilter extracted | H |
| aaf_model_agreement | -1 to 1 | dB | -1.54 | -3.23 | -3.59 | -0.83 |  | model with the drawn wiring against the drawn prefilter | K, M |
| aaf_noise | <= 10 | % | 0.375 | 0.572 | 0.546 | 0.289 |  | estimate: .noise of the prefilter (the bias extracted), folded | H |

Run K, the CI run of commit 3ba34d0 (`.ci/run` on a clean clone with an empty HOME, 2026-12-23
from 09:42 UTC, 230.6 CPU-minutes, 38 minutes), came after aaf_loop and the model took the drawn
prefilter's extracted wiring. It read every row of the first table to the figures printed there,
and the project's rows as above; its aaf_stability and aaf_model_agreement are those of runs L and
M, `signoff sim` runs at the four corners in both modes of the same benches (doc/aaf.md, "Stability
with the drawn wiring"; doc/model.md, "Attempts"). Every configuration but `signoff/truldi.toml`
ended SIGNOFF PASS in run K too.

Run P, the CI run of commit 6df7e6b (`.ci/run` on a clean clone with an empty HOME, 2026-12-23 from
11:53 UTC, 212.9 CPU-minutes, 35 minutes), read every figure of both tables as printed here
(`python3 -m truldi.results` on its values.csv, compared line by line), with the same verdicts:
SIGNOFF PASS on every configuration but `signoff/truldi.toml`, which ended SIGNOFF OPEN on
aaf_model_agreement alone, and the planted cases of `signoff/truldi.toml` and resonator_out's
layout fault caught.

The stretch rows gate nothing. `thd` is met with 26 dB to spare at its worst corner, and
`dynamic_range` is not met (see "What is not met"). Of the project's rows, aaf_model_agreement is
not met on the drawn prefilter and stands in `signoff/pending`; every other row is met.

The row `function` is the selectivity of the transistor filter itself (the chain's fitted response
at the centre +-100 kHz), beside the model's `rejection`. The flatter passband of the redrawn counts
costs 0.7 dB of selectivity against run F. Fault 1 of the design review (both coupling capacitors
doubled, `tests/faults/couplings_doubled.patch`), fault 2 (the bias start-up device's gate tied to
its source) and the prefilter's planted case (its amplifier's Miller capacitor at 12 units in place
of 60, `tests/faults/aaf_miller_cap_small.patch`) were each caught in run H: the model read rejection 23.25 to 23.26 dB at the four corners, bias_startup
read up to 140 us, and aaf_stability 32.2 to 46.0 deg. In run K, with the drawn wiring in aaf_loop,
the planted prefilter case read 29.6 to 43.3 deg, and the other two the same figures as in run H.

### The drawn blocks

Every block has a configuration of kind analog that judges it alone from its layout (run H). DRC
passes with no violation in KLayout's deck and in Magic's rules, and LVS matches each against its
netlist (parallel devices merged) in every configuration: resonator_out, resonator_in, aaf, bias,
clkgen and the whole core with the prefilter. The planted layout fault (one unit of an integrating
capacitor left unconnected) is caught by resonator_out's LVS. The antenna rules (Magic's
antennacheck, `make layout-rules`) find no violation in any block or in the core.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| resonator_fc, resonator_out's resonance error from clock/10 (%) | -1 to 1 | +0.235 | +0.154 | +0.210 | +0.229 | extracted |
| resonator_pole, resonator_out's pole against the design module's (%) | -0.1 to 0.1 | +0.003 | -0.079 | -0.023 | -0.004 | extracted |
| resonator_in_fc, resonator_in's resonance error from clock/10 (%) | -1 to 1 | -0.269 | -0.267 | -0.246 | -0.265 | extracted |
| resonator_in_pole, resonator_in's pole against the design module's (%) | -0.1 to 0.1 | -0.010 | -0.008 | +0.013 | -0.006 | extracted |
| aaf_alias_drawn, the prefilter's alias rejection, fast / slow (dB) | at least 40 | 64.3 / 62.6 | 75.8 / 72.8 | 78.2 / 71.6 | 51.4 / 49.6 | extracted |
| bias start-up, drawn bias (us) | at most 10 | 0.067 | 0.243 | 0.133 | 0 | extracted |
| clkgen non-overlap with its real load (ns) | 2 to 8 | | | 6.40 (largest) | 3.76 (least) | extracted |
| core non-overlap of p1 and p2 (ns) | 2 to 8 | | | 6.41 (largest) | 3.77 (least) | extracted |

The resonators' error from clock/10 is that of their integer counts (+0.23% and -0.26% in the
charge model); the pole rows against the design module's own pole show what the layout adds. The
extracted couplings from top plates and virtual grounds to bottom plates and outputs are 0.36 fF in
resonator_out and 0.44 fF in resonator_in (doc/couplings.md).

| block | area (um2) |
|---|---|
| resonator_out | 80,913 |
| resonator_in | 90,205 |
| aaf | 47,445 (257.65 x 184.15 um) |
| bias | 5,261 |
| clkgen | 3,269 |
| truldi, the core | 197,700 (267.4 x 739.2 um), 247,500 with the prefilter |

### The model in both modes

The rows judge the model in the fast mode. `make curves` (on the build of run P, commit 6df7e6b's
tree with the commit that renames its plot's title, 2026-12-23 12:50 UTC) runs the same model in
both modes at the four corners, with the bias at `range` high and a 2.325 MHz clock for the slow
mode, where the rejection is taken at the centre +-50 kHz (the same share of the clock). The model
reads the extracted core's capacitors and the redrawn counts; its fast-mode rejection and THD equal
run P's rows to the digits printed in the results above.

| figure | mode | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| rejection (dB) | fast | 32.08 | 32.08 | 32.08 | 32.08 |
| rejection (dB) | slow | 32.08 | 32.07 | 32.08 | 32.08 |
| THD at 200 mV peak (dBc) | fast | -95.2 | -101.3 | -76.1 | -102.5 |
| THD at 200 mV peak (dBc) | slow | -105.0 | -106.8 | -98.4 | -109.0 |
| centre error (%) | fast | -0.003 | -0.002 | -0.003 | -0.004 |
| centre error (%) | slow | -0.003 | -0.002 | -0.002 | -0.004 |
| bandwidth error (%) | fast | -0.45 | -0.44 | -0.46 | -0.44 |
| bandwidth error (%) | slow | -0.44 | -0.44 | -0.45 | -0.44 |

The model's THD comes from the OTAs' DC curves alone. Switches, the capacitors' voltage coefficient
and slewing are not in it, so it bounds the amplifiers' share of the distortion and does not predict
the transistor filter's. The transistors' bandwidth error in run P is -0.40 to +0.24% in the fast
mode and -0.25 to +0.64% in the slow mode (the filter benches' fits, with the prefilter), so the
model reads the bandwidth up to 0.7% (fast) and 1.1% (slow) narrower than the transistors, which the
agreement row does not judge (doc/model.md). Before the ripple redraw the model read it 1.0 to 1.5%
wider (run E).

## Curves

![response in both modes at the four corners](response_corners.png)

The model's response in both modes at the four corners (`make curves` on the build of run P), with
the transistor fits of run P marked (the chain through the prefilter). Top: the band, with the
rejection points (dotted) and a line 28 dB down (dashed). Bottom: the passband. The four corners
lie within 0.01 dB of each other, so their lines overlap. The transistors' centre gain spreads
from +0.02 dB (ff_cold) to +0.60 dB (ss_cold) in the fast mode, against the model's +0.08 dB at
every corner.

![THD test](thd_tt.png)

The THD test: the spectrum of the model's output for 200 mV peak at the centre, tt, fast mode, over
the 1000 clocks analysed (`make curves` on the build of run P). At ten samples a period every harmonic
folds onto 0.2, 0.3, 0.4 or 0.5 of the clock. The third harmonic dominates.

![noise breakdown](noise_breakdown.png)

The noise breakdown in the fast mode at the four corners: sampled kT/C, the OTAs, the buffers and
the bias, in 30 kHz at the output. It is an estimate from .noise of the schematic leaves plus
sampled kT/C through the charge model (the `noise` bench on commit a05dd38, doc/noise.md; run E
printed the same figures).

![compensation at low gain](compensation_low_gain.png)

The compensation where it matters: filter_fast at tt, schematic, with the OTAs as built and loaded
to a gain of about 100, each with the compensation and with its switches held open (`make
compensation`, `make compensation-low-gain` and `make compensation-plot` on commit 5086a31,
doc/compensation.md). At a gain of 100 the compensation keeps the centre within 0.04% and the gain
within 0.02 dB, against -1.31% and -4.0 dB without it.

![recovery from the rails](recovery_rail_fast_tt.png)

Recovery from the rails: every OTA output starts near a rail, fast mode, tt, the core and the
prefilter extracted (`make recovery` on commit 6eb218b, run R2 of doc/recovery.md). The envelope
decays with 1.02 times the filter's own time constant (82 clocks) and ends within 0.04 mV of the
final level.

![layout of the core](truldi_layout.png)

The layout of the core (`make layout-top-plot`, doc/top.md): resonator_out above resonator_in, each
with its two OTAs, two buffers, their switches and its common-centroid array of unit capacitors
ringed by dummies; bias in the lower left corner, clkgen beside resonator_out's amplifiers, and the
phase bundle and the shielded bias lines in the left column. `doc/resonator_out_layout.png`,
`doc/resonator_in_layout.png`, `doc/bias_layout.png` and `doc/clkgen_layout.png` show the blocks.

## Power

| mode | tt | ss_cold | ss_hot | ff_cold | limit at tt |
|---|---|---|---|---|---|
| fast (mW) | 6.35 | 4.51 | 5.77 | 7.05 | 8 |
| slow (mW) | 3.32 | 2.39 | 3.06 | 3.66 | 4 |

Supply power from filter_fast and filter_slow of run H (mean vdd current times vdd, plus the agnd
source's share, under 1 uW), the whole core and the prefilter extracted. The specification sets
power at tt alone. Most of it goes to the eight amplifiers of the core: at tt in the fast mode the
four OTAs draw 391 uA each and the four buffers 436 uA each (doc/blocks.md, schematic), 3.31 mA or
5.95 mW at 1.8 V. The prefilter draws 144 uA in the fast mode at tt and 75 uA in the slow mode
(aaf_current_ua of aaf_alias in signoff/aaf.toml, run H), 0.26 mW and 0.13 mW.

## Area

The core is drawn whole: 267.4 x 739.2 um, 0.1977 mm2 (bounding box, `signoff/core.toml`), against
the budget of 0.2 mm2 for the core without the prefilter. The prefilter is placed under it:
257.65 x 184.15 um, 0.0474 mm2, so the whole layout measures 0.2475 mm2 (doc/top.md). The blocks'
own areas are in "The drawn blocks".

## For the system designer

Each figure here names its run. Runs of CI (run H) simulate the drawn core and prefilter extracted
from their layouts; the runs of `make system` (closing/system.toml, doc/system.md) are single
`signoff sim` runs outside CI, also on the extracted layouts.

**Passband ripple.** The chain's fitted response (prefilter and filter) ripples by 0.062 to 0.138 dB in
the fast mode and 0.064 to 0.074 dB in the slow mode over the four corners (run H, `ripple_db` of
filter_fast and filter_slow: the largest less the smallest gain between the outer peaks of the
-3 dB band, `truldi.figures.passband_ripple`). The counts were drawn for a charge-model ripple of
0.076 dB (doc/ripple.md); the 0.1 dB Chebyshev ladder's own ripple is not reached exactly because
the bilinear terminations act as their value times cos(pi f / fclk).

**Group delay.** At the centre the chain delays the signal by 15.5 us at tt in the fast mode
(15.4 to 15.9 us over the corners), and the delay varies by 5.0 to 6.2 us across the -3 dB band
(`delay_us` and `delay_spread_us` of filter_fast, run H). In the slow mode the delay at the centre is 30.4 to 31.7 us and its spread 10.4 to 10.6 us
(filter_slow, run H).

**Images and the prefilter.** Without the prefilter a tone at k fclk +- fc reaches the output with
the passband's gain. The prefilter holds every image k fclk +- fc (k = 1, 2) at least 49.6 dB
below the centre at the sampled input (row aaf_alias, run H). The curve below is the model's
(doc/model.md, `closing/aliasing.toml`); its marks are the transistor figures of aaf_alias.

![the response to twice the clock](aliasing.png)

**Input load.** The pin `in` is the prefilter's first resistor. Its DC current is under 10 pA.
At the centre its impedance is 42 to 290 kOhm in magnitude over the four corners in both modes,
with phases of -24 to -129 deg (`aaf_input` on commit 72dbab5, build/system/aaf_input): at tt,
170 kOhm at -128 deg (fast) and 42 kOhm at -58 deg (slow). Below the phase of -90 deg the input's
real part is negative near the centre, as is usual for a Sallen-Key section near its peak. A source of 1 kOhm sees it as a
negligible load.

**Largest input.** With a tone at the centre, the THD of the output (harmonics 2 to 4) is
0.011% at 200 mV peak, 0.034% at 300 mV, 0.25% at 400 mV and 0.84% at 500 mV, at tt in the fast mode
(`make system-thd`, build/system/thd, commit ff4c823, the drawn core and prefilter extracted). At
500 mV the centre gain has compressed by about 0.3 dB from its small-signal value, so the largest input
for 1% THD is about 500 mV peak; the output then swings about 490 mV around agnd. This was run at
tt only. At ss_cold the centre gain grows faster with the input (see Clock duty cycle).

**Supply rejection.** A 10 mV ripple on vdd at the centre reaches the output 1.6 dB down, and
one at fclk - fc, which folds onto the centre, 23.7 dB down (run Q of doc/system.md, tt, the core
and prefilter extracted). The supply must be about as clean in the band as the signal.

**The analog ground.** agnd takes the switches' signal-dependent charge, so its source impedance
is part of the filter. With at most 100 Ohm and at least 100 pF at the pin every row holds at tt
and the gain moves by under 0.07 dB; 1 kOhm moves it by 0.35 dB (run Q of doc/system.md, tt, the
core and prefilter extracted).

**Noise.** The output noise in the 30 kHz band is 543 uV rms at tt (418 to 552 uV over the
corners, `noise_total_uv` of run H, an estimate from .noise plus sampled kT/C). The centre gain is
within 0.6 dB of unity, so the input-referred noise is about the same, 3.1 uV/rtHz averaged over
the band at tt. The prefilter adds 0.29% to 0.57% of that power (row aaf_noise, its density folded
from every band k fclk +- fc up to 10 GHz, design review R21).

**Clock duty cycle.** The clock must be high for 35% to 52.5% of its period. The gain at the centre
rises with the duty cycle: at ss_cold it reads +0.81 dB at 52.5% and misses its row at 55% (+1.10
dB; run Q of doc/system.md, with the prefilter). These gains are small-signal figures. At ss_cold
the centre gain grows with the input, and with the clock high for 52.5% of its period an input of
three 100 mV tones at the centre and the centre +-100 kHz (300 mV peak) takes it past +1 dB, failing
the limit of gain_fast; no bench of the project runs that case. The lower bound comes from the runs
before the prefilter was placed.

## When the output is valid

The output is the C2 integrator's OTA, which transfers in phase 1 and holds in phase 2. Phase 1
(p1) is high while clk is high. The output must be sampled at the end of phase 1, just before p1
falls, which follows clk's falling edge by the generator's delay. That is the sample that every
figure above takes. `python3 -m truldi.window` on the samples of run E's filter benches, with the
pulse response's 8 to 11 mV peak, reads:

| figure | fast, tt | fast, worst corner | slow, tt | slow, worst corner |
|---|---|---|---|---|
| phase 1 (ns) | 103.7 | 102.7 (ss_hot) | 211.3 | 210.2 (ss_hot) |
| settled within 1% of the peak, after p1 rises (ns) | 21.3 | 39.4 (ss_cold) | 41.0 | 59.6 (ss_cold) |
| largest departure while p2 is high, after its first 5 ns (% of the peak) | 26.4 | 29.7 (ss_cold) | 28.3 | 38.9 (ss_cold) |
| largest kick between p1 falling and p1 rising (mV) | 3.7 | 4.7 (ss_cold) | 3.7 | 4.1 (ss_cold) |

In phase 2 Cc's charge reaches the output integrator and the clock edges kick the output by a few
millivolts, so the output is not valid then. A following stage should sample it in the last third
of phase 1.

## What is not met

- **dynamic_range** (stretch row, at least 60 dB): 48.2 to 50.6 dB over the four corners (run H), an
  estimate from .noise plus sampled kT/C. Design review R6 showed before any design work that
  60 dB does not fit the power row. The sampled kT/C of the built capacitors alone caps the range
  near 53 dB, and reaching 60 dB would take 4.7 times every capacitor and about 4.7 times the
  amplifiers' current, some 29 mW against the 8 mW of the power row (a hand scaling, not run). The
  folded white noise of the amplifiers adds more than that again (doc/noise.md, "The arithmetic of
  design review R6"). The row stays printed and unmet.
- **The model's alias agreement on the drawn prefilter** (aaf_model_agreement, -1 to +1 dB): with
  the drawn block's wiring the model reads the alias rejection -3.6 to +1.1 dB from the drawn
  prefilter's (run M; 0.6 to 6.1 dB under it before it took the wiring), within 1 dB at ff_cold
  only. The rest lies in femtofarad couplings between the resistors' inner nets and into the
  amplifiers, which a model of lumped sections does not hold (doc/model.md, "On the drawn
  prefilter"). On the schematic prefilter it agreed within 0.34 to 0.67 dB. It stands in
  `signoff/pending` after four recorded attempts.
- **The prefilter's CPU share**: its sixteen aaf_alias runs alone take about 17 CPU-minutes of CI
  against its budget of 10; three recorded attempts at a cheaper bench moved its worst image by up
  to 1.1 dB (doc/aaf.md, `signoff/pending`).
- **The OTA's settling budget**: with the drawn core's loads, eq. 19c of the reference asks 31.0 MHz
  of the OTA in ota_loop's slowest case and 37.8 MHz of C1 in its hold phase, against 31.1 MHz at tt
  (ota_loop, commit ac65197). No row depends on it directly, and every row holds at every corner;
  the gain at ss_cold (+0.60 dB, run H) is the nearest its limit, and it also limits the clock's duty
  cycle. It stands in `signoff/pending` (doc/failures.md).
- Density rules are not judged on the core (the kit's rules apply to 700 um windows of a whole chip
  after fill).
- The slow mode's noise, the mode change at the corners, and recovery and crossings under mismatch
  were not run (doc/noise.md, doc/mode_change.md, doc/recovery.md, doc/crossings.md). `make
  recovery`, `make crossings-filter` and `make mode-change` were run again on the drawn core with the
  prefilter (runs R2, X2 and MC2 on commit 6eb218b); the block benches at the crossings were not.
- Supply rejection and the agnd source were run at tt only, and the duty cycle's lower bound (35%)
  only on the core before the prefilter was placed (doc/system.md).
- Power-down is not built.
