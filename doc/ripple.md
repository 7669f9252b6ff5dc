# Passband ripple

Truldi's ladder is a doubly terminated second-order 0.1 dB Chebyshev, yet the charge model of the
capacitor counts drawn first rippled by 0.38 dB across the passband. Two things caused it. The
bilinear terminations are not the resistors of the prototype, which nearly doubles the ripple of
the unrounded ratios (0.19 dB), and the rounding to units, which never looked at the ripple, doubled
it again. The design module now pre-distorts the terminations and scores the ripple while it
rounds. Its counts ripple by 0.076 dB, fit the same arrays and keep every row's design figure inside
its limit, and both resonators are now drawn to them. On the transistors at tt the ripple fell from
0.40 to 0.07 dB in both modes (see "The redraw").

## Definition

The passband ripple is the largest minus the smallest gain, in dB, between the lowest and the
highest peak inside the -3 dB band (`truldi.figures.passband_ripple`). A peak is a local maximum of
|H|, and two maxima with less than 0.001 dB of dip between them count as one. For an equiripple
response this is the ripple of its ripple band, because the gain falls monotonically outside the
outer peaks. scipy's 0.1 dB Chebyshev bandpass reads 0.1000 dB. A response with fewer than two
peaks (a Butterworth, or the filter with heavy losses) has no ripple, and the measurement fails
rather than return a figure.

## Figures

Every figure below is the charge model of the design module (`truldi.design`, the exact charge
equations of `truldi.scnet`) with ideal amplifiers (gain 1e7) and without the compensation, unless
the case says otherwise. They were printed by `python3 -m truldi.ripple` on commit ac65197. The
ideal terminations are the same equations written in the LDI frame with the termination's cosine
taken out (`truldi.design.ldi_magnitudes`), since no switched-capacitor branch realises them. Gains
are relative to the input, and the centre gain is near 0 dB in every case.

| case | ripple (dB) | peaks (dB) | valley (dB) |
|---|---|---|---|
| ratios of the earlier counts (trimmed, terminations as synthesised) | 0.1885 | +0.165, +0.188 | -0.000 |
| the same ratios before the edge trimming | 0.1884 | +0.165, +0.188 | -0.000 |
| the same ratios, terminations ideal (LDI equations) | 0.1000 | -0.259, -0.259 | -0.359 |
| terminations pre-distorted by 1/cos(pi/10), trimmed (the synthesis now) | 0.1107 | +0.090, +0.111 | -0.000 |
| ratios of the earlier counts with the compensation and CPAR, ideal gain | 0.1885 | +0.165, +0.188 | -0.000 |
| the same at an OTA gain of 300 | 0.1883 | +0.145, +0.168 | -0.020 |
| the same with the buffer's gain 0.9968 (buffer_loop, ss_hot) | 0.1860 | +0.132, +0.156 | -0.030 |
| ratios of the earlier counts, no compensation, gain 1000 | 0.1091 | -0.326, -0.294 | -0.403 |
| the same at a gain of 300 | none (one peak) | | |
| earlier counts (UNITS_EARLIER) | 0.3757 | +0.359, +0.455 | +0.079 |
| earlier counts, terminations ideal (LDI equations) | 0.2519 | -0.061, +0.003 | -0.249 |
| earlier counts with the compensation and their CPAR, gain 300 | 0.3784 | +0.330, +0.426 | +0.048 |
| drawn counts (UNITS) | 0.0756 | +0.157, +0.115 | +0.081 |
| drawn counts with the compensation and CPAR, gain 300 | 0.0780 | +0.134, +0.088 | +0.056 |
| the same at a gain of 100 | 0.0830 | +0.089, +0.037 | +0.006 |

The earlier counts are those drawn before this redraw (`truldi.design.UNITS_EARLIER`), the drawn
counts those of `unit_design` (`UNITS`). The cases with CPAR take each table's virtual-ground
parasitics from the redrawn wiring (`truldi/parasitics.py`), so the compensated cases of the earlier
counts read a few 0.0001 dB away from the same cases on the wiring drawn before. The transistor
filter's ripple is read from the pulse fit (`truldi.fit --ripple`, "The redraw").

## Causes

The unrounded ratios ripple 0.0885 dB above the prototype's 0.1 dB. We separated the candidates by
removing each alone:

| cause | share (dB) | how it was isolated |
|---|---|---|
| bilinear terminations, their value at the centre | +0.0777 (88%) | terminations pre-distorted by 1/cos(pi/10) |
| bilinear terminations, their slope across the band | +0.0107 (12%) | what the pre-distortion leaves over 0.1 dB |
| LDI mapping with its prewarping | under 0.0001 | terminations ideal |
| edge trimming | under 0.0001 | the ratios before trimming |
| compensation network and CPAR | under 0.0001 | with and without them, ideal gain |
| rounding to the earlier counts | +0.1872 | earlier counts against their ratios |

In the frame of the LDI integrators the bilinear termination -(G/2)(v[n] + v[n-1]) acts as
G cos(pi f / fclk), where G stands for RS at the L1 integrator and for 1/RL at the C2 integrator. At
fclk/10 both terminations therefore damp their resonators 4.9% too little, the end resonators' Q is
too high for their coupling, and the valley deepens. Taking the cosine out entirely gives exactly
the prototype read at Omega = 2 fclk sin(pi f / fclk), 0.1000 dB with equal peaks, so the LDI mapping
and its prewarping are exact for this ladder. The cosine also falls by 0.66% across the 30 kHz
band, and the upper peak stands 0.02 dB above the lower. A constant factor on the terminations
cannot remove that tilt, so the synthesis leaves it to the rounding search, which scores the
ripple as a whole.

The trimming moves the edges handed to the prototype, which scales the response in frequency
without changing its shape. The compensation network and the virtual-ground parasitics do nothing
with ideal amplifiers, as a stray-insensitive design should. At a gain of 300 the compensation holds
the ripple within 0.0002 dB (0.0025 dB with the buffer's gain error), while without it the losses
flatten the passband to 0.109 dB at a gain of 1000 and to a single peak at 300.

The rounding did the rest. The counts that set the ripple are the smallest: the terminations c11
(4 units) and c33 (3 units) lie 3.3% and 7.8% under their ratios, the couplings c13 (6) and c31 (3)
2.5% over and 3.8% under, and the two resonators are detuned by 1% against each other (-0.54% and
+0.47% from clock/10). The earlier search scored the centre, the bandwidth and the gain only. With
ideal terminations the earlier counts would still ripple by 0.25 dB.

## Decision

The synthesis now gives each termination G / cos(pi/10) before trimming (`corrected` in
`ideal_design` and `trimmed_design`), and the unrounded ratios ripple by 0.111 dB. The rounding
score (design review R2) gains a fourth term, the ripple within 0.1 dB of the prototype's, beside
the centre (0.05%), the bandwidth (1%) and the gain (0.1 dB). The search (`unit_design`) first
ranks every set of integrator 1's and integrator 3's small counts (termination, coupling, input)
with the resonators' counts continuous and detuned over +-1%. It then rounds the 24 best and
descends over every change of one or two counts by one unit. It keeps every count at 3 units or
more, each Ck between 126 and 176 units, each resonator's units within its drawn array (19 x 41 and
17 x 41, less 6 units for the Cc estimate) and each integrator's swing within 1.2 to 1.8 times the
output at the centre (the earlier counts reach 1.78). Its starts take Ck2, Ck4 and each Cc's share
of its branch from the earlier counts. It then searches each Cc for the compensation on the drawn
virtual-ground wiring. The search ranks its candidates on the LDI equations, which agree with the
charge model to 1e-4 with ideal amplifiers (`tests/test_design.py`). The figures below are from the
charge model itself. `unit_design()` returns the drawn counts in 88 s on one core (run on the tree
of commit 6869e1b, with the redrawn wiring).

The counts that change, in units of 3 x 3 um (the netlists' `mult` and the tables of
`layout/resonators.tcl`):

| resonator | capacitor | earlier | drawn | change |
|---|---|---|---|---|
| resonator_in | ck1 | 173 | 166 | -7 |
| resonator_in | c1in | 10 | 11 | +1 |
| resonator_in | c12 | 110 | 107 | -3 |
| resonator_in | ck2 | 128 | 129 | +1 |
| resonator_out | ck3 | 136 | 143 | +7 |
| resonator_out | c34 | 59 | 61 | +2 |
| resonator_out | c33 | 3 | 4 | +1 |
| resonator_out | ck4 | 138 | 137 | -1 |
| resonator_out | c43 | 124 | 125 | +1 |
| resonator_out | cc | 207 | 213 | +6 |

c13 (6), c11 (4), c21 (77), resonator_in's cc (266) and c31 (3) stay. resonator_in then holds 766
units of its 779 (774 before) and resonator_out 686 of its 697 (670 before), 1452 in all. The four
integrating capacitors still add up to 575 units, so the core's area does not change.

The rows' design figures of both tables come from the same run of `python3 -m truldi.ripple`
(commit ac65197), the charge model of each table with its own virtual-ground parasitics (the redrawn
wiring over its Ck). The last rows are the planted fault 1 of the design review.

| figure (charge model) | earlier counts | drawn counts | row |
|---|---|---|---|
| ripple, ideal amplifiers | 0.376 dB | 0.076 dB | |
| centre error | +0.003% | +0.001% | within 1% |
| -3 dB bandwidth error | +0.79% | -0.38% | within 8% |
| gain at the centre | +0.080 dB | +0.083 dB | within 1 dB |
| selectivity at +-100 kHz | 32.77 dB | 32.06 dB | at least 28 dB |
| resonator_in, resonance from clock/10 | -0.536% | -0.259% | within 1% |
| resonator_out, resonance from clock/10 | +0.473% | +0.233% | within 1% |
| whole filter at a gain of 200 (centre, bandwidth, gain) | -0.090%, -0.005%, +0.034 dB | -0.095%, -1.25%, +0.044 dB | |
| resonator_in at a gain of 200 (f0, Q) | -0.082%, +0.85% | -0.085%, +0.86% | |
| resonator_out at a gain of 200 (f0, Q) | -0.075%, +0.78% | -0.073%, +0.77% | |
| largest OTA bandwidth need (C1 in its hold phase) | 38.1 MHz | 37.8 MHz | |
| L2 OTA's offset to the output, gain 300 | 1.50 | 1.47 | |
| largest internal swing over the output at the centre | 1.78 | 1.80 | |
| selectivity with both couplings doubled, gain 300 | 23.6 dB | 23.4 dB | fault caught under 26 dB |
| selectivity with c13 alone doubled, gain 300 | 28.7 dB | 28.3 dB | |

The gain term is nearest its rounding budget (0.083 of 0.1 dB). The selectivity falls by 0.7 dB,
because a flatter passband comes with a less sharp skirt, and keeps 4 dB over its row. At a gain of
200 the bandwidth moves by about -0.8% on both tables. On the earlier counts that happened to cancel
their rounding error, and on the drawn counts it adds to it. The compensation cases that are listed
misses at gains of 100 and 150 stay misses on the drawn counts, and every gain and every set of
saturated OTAs keeps the poles inside the unit circle (`tests/test_design.py`).

## The redraw

Both resonators are drawn to the counts above by the same script (`layout/resonators.tcl`), in
arrays of unchanged size (19 x 41 and 17 x 41), so the top level did not move. Both pass DRC and LVS
(`signoff run signoff/resonator_out.toml --only drc,lvs,pex` and the same for resonator_in), and the
couplings between the two groups stay at 0.36 fF (resonator_out) and 0.44 fF (resonator_in)
(`make couplings`). `truldi/parasitics.py` was written again from the new extractions, which moved
each virtual ground's wiring by 10 fF at most, and the Cc search on that wiring returned the drawn
266 and 213 units in its first round. The earlier counts are kept as `UNITS_EARLIER`.

The redrawn core was simulated at tt, fast and slow mode, with `signoff sim signoff/truldi.toml
filter_fast --corner tt --samples 0` (and filter_slow) on a copy of commit ac65197, and the earlier
core with the same benches on a copy of commit bace415. The drawn top level does not hold the
prefilter yet, so the extracted core fails the match against `spice/truldi.sp` and the filter benches
stop before they start. Both copies therefore have the prefilter's wiring of commit dcef3db taken out
again (`git show dcef3db -- spice/truldi.sp benches/filter.inc benches/filter_dut.inc
signoff/truldi.toml | patch -R -p1`), which makes them the core as drawn, without the prefilter, as in
run F. The ripple is `truldi.fit --ripple` on each run's samples. The resonators' own benches ran on
commit 18be22c, the model on commit ac65197; their earlier figures are those of run F.

| figure at tt (transistors, core extracted) | earlier counts | drawn counts | row |
|---|---|---|---|
| fast: centre error | +0.021% | +0.023% | within 1% |
| fast: -3 dB bandwidth error | +1.21% | +0.22% | within 8% |
| fast: gain at the centre | +0.055 dB | +0.104 dB | within 1 dB |
| fast: selectivity at +-100 kHz | 32.70 dB | 32.01 dB | at least 28 dB |
| fast: passband ripple | 0.396 dB | 0.074 dB | |
| slow: centre error | +0.026% | +0.022% | within 1% |
| slow: -3 dB bandwidth error | +1.09% | +0.14% | |
| slow: gain at the centre | +0.080 dB | +0.095 dB | |
| slow: selectivity at +-100 kHz | 43.39 dB | 42.66 dB | |
| slow: passband ripple | 0.402 dB | 0.068 dB | |
| power, fast and slow | 6.093 and 3.189 mW | 6.093 and 3.189 mW | at most 8 and 4 mW |
| group delay at the centre, fast (its spread over the band) | 13.97 us (8.05 us) | 14.80 us (5.33 us) | |
| resonator_out alone: resonance from clock/10 (pole against the design's) | +0.478% (+0.005%, run F) | +0.235% (+0.003%) | within 1% (0.1%) |
| resonator_in alone: resonance from clock/10 (pole against the design's) | -0.545% (-0.009%, run F) | -0.269% (-0.010%) | within 1% (0.1%) |
| model: rejection at +-100 kHz | 32.8 dB (run F) | 32.08 dB | at least 28 dB |
| model: THD | -95.7 dBc (run F) | -95.2 dBc | at most -50 dBc |

The transistor filter ripples as its charge model does (0.074 dB against 0.078 dB at a gain of 300),
in both modes. The bandwidth error falls from +1.2% to +0.2%, since the drawn counts' design figure
of -0.38% now offsets most of the +0.4 to +0.6% that the transistors add to it. The selectivity
falls by 0.7 dB as designed, and the gain rises by 0.05 dB. Each resonator now sits half as far from
clock/10 as before, and its pole stays within 0.01% of the design module's. The earlier core read
within 0.09% and 0.033 dB of run F's tt figures (fc +0.0286%, bw +1.12%, gain +0.0874 dB,
selectivity 32.7 dB), which ran 400 clocks where these runs take 300. Each run had the same number
of time points as its earlier pair (83 219 against 83 209 fast, 95 957 against 95 893 slow). The CPU
time (322 against 288 s fast, 357 against 326 s slow) was taken on a shared machine at different
loads. Fault 1 (both couplings doubled, its patch now drawn in the arrays as they are) read 23.25 dB
of rejection in the model bench at tt on a patched copy of commit 931c7fc. The other corners,
mismatch and the agreement bench have not been run on the drawn counts.
