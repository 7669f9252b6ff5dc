# Crossings of the corners

The four locked corners pair slow devices with high resistors and capacitors, and fast devices
with low ones. The specification's ranges allow other pairings, and a few of them are harder on
some block than any locked corner. Each block's bench therefore runs once, outside CI, at four
crossings (`closing/crossings.toml`, which includes the sign-off configuration and adds these
corners). The whole filter then runs at the crossing with the least block margin. Every figure here
comes from the schematic (xschem leaf cells, ngspice, estimated wire loads), except run X2 and the
section "Drawn bias and clock generator, extracted", which name their extracted layouts.

## The crossings

| name | process | vdd (V) | temp (C) | res, cap | why |
|---|---|---|---|---|---|
| ss_cold_typrc | ss | 1.7 | -20 | typical | slow and cold at the low supply. Typical resistors give the amplifiers more current than at ss_cold behind the same slow switches, which tests the switch budget and the OTA's phase margin |
| ff_hot_lowv | ff | 1.7 | 85 | typical | fast and hot at the low supply. Low thresholds meet the least supply and hot devices' low output resistance, a case for gain and offset |
| ss_lowrc_hot | ss | 1.7 | 85 | low | passives against transistors. The constant-gm bias follows 1/R^2, so low resistors give slow devices the most current and the least headroom (the review's lesser point on headroom) |
| ff_highrc_cold | ff | 1.9 | -20 | high | passives against transistors. High resistors give the least bias current, and high capacitors the heaviest loads, so the amplifiers are slowest against their loads |

## Runs

| run (`--out`) | what | tree |
|---|---|---|
| build/h_blocks/crossings | `signoff sim closing/crossings.toml ota_loop buffer_loop bias_startup tgate_check --corner ss_cold_typrc,ff_hot_lowv,ss_lowrc_hot,ff_highrc_cold -j 2` | commit 6db37ac |
| build/h_blocks/crossings_clkgen | the same for clkgen_check | commit be47a25 |
| build/crossings_filter | `make crossings-filter CROSSING=ss_lowrc_hot JOBS=2` (filter_fast and filter_slow, no mismatch) | commit be47a25 |
| build/crossings_filter (run X2) | `make crossings-filter JOBS=2` (filter_fast and filter_slow at ss_lowrc_hot, no mismatch), the whole core and the prefilter drawn and extracted, 300 clocks, 2026-12-23 | commit 6eb218b |
| build/me/blocks2 | `signoff sim closing/crossings.toml tgate_check bias_startup clkgen_check` at the four locked corners and the four crossings, after the mends below | commit d80525e |

clkgen_check ran on its own after commit 5fc9bb7, which made the clock generator's drivers three
times as wide. `make crossings-blocks` was not used for the same reason, and also because its table
step (`python3 -m truldi.runs`) stops on the ranges that `signoff sim` prints for a figure given
more than once. The tables below were typed from each run's `run.log`. Each bench covers both modes
itself (fast, then slow). Budgets are those of doc/blocks.md.

## Block figures

### OTA (ota_loop)

| figure | budget | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| phase margin, least case, fast / slow (deg) | >= 60 (ota_stability) | 68.7 / 69.5 | 70.9 / 72.7 | 67.9 / 69.2 | 71.8 / 72.6 |
| open-loop unity-gain frequency, hb load, fast (MHz) | >= 28.9 | 39.4 | 35.6 | 46.9 | 31.6 |
| open-loop unity-gain frequency, hb load, slow (MHz) | >= 13.8 | 22.9 | 20.2 | 28.7 | 17.8 |
| loop-gain crossover, hb, fast (MHz) | - | 15.0 | 13.5 | 17.8 | 12.0 |
| worst open-loop gain (dB) | >= 40 | 65.9 | 48.3 | 40.7 | 69.1 |
| supply current, fast / slow (uA) | - | 345 / 175 | 409 / 206 | 597 / 303 | 270 / 136 |
| input noise at 465 kHz (nV/rtHz) | - | 12.9 | 15.5 | 14.3 | 13.9 |

At ss_lowrc_hot the lowest gain, 40.7 dB (A = 109), is read with the output at agnd - 0.3 V: the
OTA keeps its gain over the swing, with 9% to spare in A.

### Compensation buffer (buffer_loop)

| figure | budget | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| phase margin, fast / slow (deg) | >= 60 (buffer_stability) | 84.3 / 75.3 | 78.6 / 75.3 | 87.1 / 77.7 | 76.2 / 74.8 |
| kick, Cc's error at the end of the usable phase (uV) | about 5 | 1.86 | 0.001 | 0.004 | 0.001 |
| kick, settling of Cc to 5 uV, fast / slow (ns) | <= 97.5 / 205 | 87.6 / 100.8 | 43.7 / 60.1 | 55.2 / 62.8 | 40.0 / 59.4 |
| gain error, fast / slow (%) | <= 0.7 | 0.30 / 0.28 | 0.33 / 0.27 | 0.63 / 0.32 | 0.24 / 0.26 |
| systematic offset, fast / slow (mV) | within +-1.5 | -0.35 / -0.14 | 0.32 / 0.99 | -0.42 / 0.01 | 0.34 / 0.68 |
| input capacitance, fast / slow (fF) | <= 60 | 55.9 / 51.3 | 54.3 / 56.3 | **68.6** / 53.1 | 49.9 / 51.0 |
| supply current, fast / slow (uA) | - | 392 / 211 | 441 / 231 | 603 / 341 | 306 / 159 |

### Bias (bias_startup)

| figure | budget | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| start-up, 1 us ramp (us) | <= 10 (bias_startup) | 0.10 | 0 | 0 | 0.094 |
| start-up, 100 us ramp (us) | <= 10 (bias_startup) | 0 | 0 | 0 | 0 |

The first run (build/h_blocks/crossings) printed no figure at ss_lowrc_hot and ff_highrc_cold,
because the bench's design-value copy lay outside its +-30% window around the hand design value
(16.0 uA against 10 uA at ss_lowrc_hot, 6.8 uA in the cascoded readers at ff_highrc_cold), although
the cells started. The window only has to reject a copy caught at zero current, so it is now half
to twice the hand value; the figures above are from build/me/blocks2.

### Clock generator (clkgen_check)

| figure | budget | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| non-overlap, both gaps (ns) | >= 2, <= 8 | 4.51 | 3.93 | 4.68 | 2.82 |
| worst 10-90% edge (ns) | <= 2 | 0.39 | 0.41 | 0.41 | 0.28 |
| worst skew between p and pb (ns) | - | 0.165 | 0.087 | 0.149 | 0.026 |

The clock generator has no kit resistor or capacitor, so ss_cold_typrc and ss_lowrc_hot repeat
ss_cold and ss_hot, and ff_highrc_cold repeats ff_cold.

### Transmission gate (tgate_check)

The first run charged Cc of resonator_in (248 units) through one gate. Cc's four switches are now
two gates each, so a gate's largest load is 124 units (c43 of resonator_out, or half of Cc); the
second run (build/me/blocks2) charges that.

| figure | budget | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| on-resistance at agnd / +0.3 V / -0.3 V (Ohm) | <= 1500 at agnd | 1126 / 1220 / 262 | 436 / 950 / 248 | 820 / 1292 / 340 | 269 / 731 / 169 |
| time constant on Cc, one gate (first run, ns) | <= 3.54 / 3.92 / 2.98 / 4.42 | **5.24** | 2.18 | **3.38** | 1.59 |
| time constant on 124 units, one gate (second run, ns) | <= 3.54 / 3.92 / 2.98 / 4.42 | 2.62 | 1.09 | 1.69 | 0.79 |
| charge injection, second run (mV) | well under 3 | -0.81 | 0.46 | -0.28 | -0.04 |

### Drawn bias and clock generator, extracted

bias and clkgen are drawn since commit 048d6f3, and `signoff/truldi.toml` (which
`closing/crossings.toml` includes) simulates their extracted layouts. Their two benches ran once at
the four crossings on that tree: `signoff sim closing/crossings.toml bias_startup clkgen_check
--corner ss_cold_typrc,ff_hot_lowv,ss_lowrc_hot,ff_highrc_cold -j 1 --out
build/blk_runs/crossings_final`, outside `make crossings-blocks`, which runs all five block benches.
clkgen_check carries the real load of the phase lines here (doc/blocks.md, "The clock generator's
load"), so its figures are not comparable with the table above.

| figure | budget | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| bias start-up, 1 us ramp (us) | <= 10 (bias_startup) | 0.172 | 0.037 | 0.037 | 0.129 |
| bias start-up, 100 us ramp (us) | <= 10 (bias_startup) | 0 | 0 | 0 | 0 |
| clkgen non-overlap, both gaps (ns) | 2 to 8 | 6.13 / 6.15 | 5.20 / 5.22 | 6.35 / 6.37 | 3.74 / 3.76 |
| clkgen worst 10-90% edge (ns) | <= 2 | 0.95 | 0.70 | 0.89 | 0.60 |
| clkgen worst skew between p and pb (ns) | - | 0.38 | 0.24 | 0.34 | 0.15 |

clkgen holds no resistor or capacitor of the kit, so at ss_cold_typrc, ss_lowrc_hot and
ff_highrc_cold it reads as at ss_cold, ss_hot and ff_cold. The least margin is 1.63 ns under the
8 ns limit at ss_lowrc_hot (and ss_hot).

## The crossing with the least block margin

For every row and budget above, the margin is the distance of the figure from its limit as a share
of the limit, so that a negative margin is a miss (for a gain in dB we use A against 100). The least
margin of each crossing decides. The two budgets that a locked corner already misses (the switch
time constant on Cc at ss_cold and ss_hot, and the buffer's kick at ss_cold) are left out of the
choice, since the filter's runs at those locked corners already carry them. At the crossings they
give the same picture as at the locked corners (-48% and -14% for the time constant at
ss_cold_typrc and ss_lowrc_hot, against -48% and -11% at ss_cold and ss_hot).

| crossing | least margin | figure | next |
|---|---|---|---|
| ss_cold_typrc | +6.9% | buffer input capacitance 55.9 fF | buffer kick settling, fast, +10% |
| ff_hot_lowv | +6.2% | buffer input capacitance 56.3 fF | OTA phase margin +18% |
| ss_lowrc_hot | **-14.4%** | buffer input capacitance 68.6 fF | OTA gain 40.7 dB, +8.7% in A; buffer gain error, +9.7% |
| ff_highrc_cold | +9.1% | OTA unity-gain frequency 31.6 MHz against 28.9 | buffer input capacitance +15% |

ss_lowrc_hot has the least margin, with a missed budget and two more below 10%, and the bias
bench gives no figure there. The whole filter ran there.

## The filter at ss_lowrc_hot

Both modes ran for 400 clocks with no mismatch, on the schematic (run build/crossings_filter of
commit be47a25). The rows of the specification hold the filter to
these figures. Fast mode is binding and slow mode is shown for the record, except for centre
frequency, which binds in both. Power is limited only at tt, so the figures here are for the record.

| figure | row | fast | slow |
|---|---|---|---|
| centre frequency error (%) | within +-1.0 | +0.045 | +0.059 |
| -3 dB bandwidth error (%) | within +-8 | +1.93 | +2.23 |
| gain at the centre (dB) | 0 +-1 | +0.12 | +0.13 |
| selectivity at the centre +-100 kHz (dB) | >= 28 | 32.57 | 43.38 |
| power (mW) | <= 8 / 4, at tt only | 8.33 | 4.55 |
| output offset, no mismatch (mV) | - | -1.04 | -0.29 |
| fit residual (% of peak) | <= 1 (else no figures) | 0.052 | 0.069 |

The same runs on the drawn core with the prefilter in the signal path (run X2 above: the whole core
and the prefilter extracted from their layouts, the redrawn counts, 300 clocks; its table from
`python3 -m truldi.runs`):

| figure | row | fast | slow |
|---|---|---|---|
| centre frequency error (%) | within +-1.0 | -0.006 | +0.002 |
| -3 dB bandwidth error (%) | within +-8 | -0.02 | -0.08 |
| gain at the centre, the chain (dB) | 0 +-1 | -0.10 | +0.04 |
| the prefilter's gain at the centre (dB) | - | -0.09 | -0.04 |
| selectivity at the centre +-100 kHz (dB) | >= 28 | 32.01 | 42.64 |
| passband ripple (dB) | - | 0.062 | 0.069 |
| power (mW) | <= 8 / 4, at tt only | 8.70 | 4.73 |
| output offset, no mismatch (mV) | - | -0.27 | +0.49 |
| fit residual (% of peak) | <= 1 (else no figures) | 0.045 | 0.036 |

Every row that applies is met here too. The power at this crossing grew by 0.37 mW (fast) with the
prefilter's amplifiers, which draw more than at tt for the same reason as the core's. The block
benches at the crossings were not run again on the drawn blocks beyond those of "Drawn bias and
clock generator, extracted", and the prefilter's own benches at the crossings are in doc/aaf.md.

In the first runs, every row that applies is met. The 68.6 fF on each buffer's input and the OTA's gain near its floor
move no figure out of its row. The power is high because the amplifiers draw 1.4 to 1.5 times
their tt current here (ota_loop, buffer_loop). `signoff sim` prints power_fast and power_slow as
missed at this corner, because `--corner` puts every row at the corners given, but the locked file
sets both rows at tt alone.

## What was mended and what stays open

Two items were mended after the first runs:
- Cc's four switches are now two gates each in both resonators (spice/resonator_*.sp, and the drawn
  resonator_out), which meets the switch budget at every locked corner and crossing (second run).
  The whole filter at ss_lowrc_hot above ran before this change.
- bias_startup's design-value window is half to twice the hand value, so the row is measured at
  every crossing (second run).

One budget stays missed, with no row moved:

| item | crossing | figure | reason |
|---|---|---|---|
| buffer input capacitance | ss_lowrc_hot | 68.6 fF against 60 | tail and cascode at the edge of triode with 1.6 times the design current. The filter there meets every row (above); a tail with less saturation voltage would need a bias unit of its own, in a cell that is drawn |

The filter ran only at ss_lowrc_hot. The other three crossings were not run as a whole filter, and
no crossing was run under mismatch.
