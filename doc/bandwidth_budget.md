# Bandwidth error budget at tt

At tt the transistor filter reads a wider bandwidth than its charge model: +2.45% against +0.71%
(design review R15 found +2.33% against +0.79% on the earlier wiring). We found where the difference
comes from by running `filter_fast` at tt on copies of the design, each changed in one respect by a
diagnostic patch in `tests/cases/bw_*.patch`. `make bwbudget` builds the copies from the committed
tree and runs them all at once. Every figure here is from the schematic (xschem leaf cells with the
hand-written levels and their estimated wire loads), fast mode, nominal; the figures of the charge
model come from `truldi.design.filter_figures`.

## The runs

First set: copies of commit 2a7d5cd (buffer on each virtual ground, the first buffer size, single
switches, the first clock drivers), run on 2026-12-21.

| run | patch | fc_err_pct | bw_err_pct | gain_db |
|---|---|---|---|---|
| charge model, integer counts, ideal amplifiers | - | 0.003 | 0.79 | 0.08 |
| charge model, A = 1800, compensation, CPAR | - | -0.007 | 0.71 | 0.075 |
| as built | - | 0.072 | 2.45 | 0.061 |
| clock at a quarter of the rate | bw_quarter_clock | 0.068 | 2.20 | 0.075 |
| no wire loads at all | bw_no_wire_loads | 0.088 | 1.69 | 0.151 |
| no wire loads on the four phase lines | bw_no_phase_loads | 0.036 | 1.28 | 0.083 |
| no wire loads inside the resonators | bw_no_resonator_loads | 0.182 | 2.50 | 0.135 |
| quarter-rate clock, every switch at half width | bw_quarter_clock_half_switches | 0.014 | 1.38 | 0.059 |

Second set: the buffer resized and the switches on its outputs doubled (commit 728c3f9), before and
after the clock drivers were widened.

| run | fc_err_pct | bw_err_pct | gain_db |
|---|---|---|---|
| as built at 728c3f9 (build/h_buffer/ff_tt) | 0.117 | 2.79 | 0.130 |
| clock drivers three times as wide (now the product) | 0.065 | 2.33 | 0.128 |

## What the runs say

The pulse fit itself adds nothing: fitted on the charge model's own noiseless pulse response, it
returns the model's +0.787% to within 1e-6.

- **Integer counts: +0.79%.** The rounding of the capacitor counts, as the design module computes it.
- **Settling: about +0.25%.** A clock four times slower, with the same bias, takes 0.25% off.
- **Switch charge: about +1.2%.** Removing the 0.2 pF estimate on each phase line makes the edges
  faster and takes 1.17% off. At the slow clock, where settling is complete, halving every switch
  takes 0.82% off. Both point at the channel charge that each switch releases when it opens: the
  share that lands on the capacitors depends on the signal at the switch and on the edge rate, so it
  acts as a small error of every branch's capacitor ratio. The resonators' own wire loads change the
  bandwidth by under 0.1%.
- **Left over: about +0.5%.** The quarter-rate run with half-size switches still reads 1.38%, 0.6%
  over the counts; the other half of the switches' charge would account for it.

The error is systematic, so we corrected what we could. The first correction was to make the phase
edges faster. The clock generator's drivers are now three times as wide (0.32 ns edges at tt), which
took 0.46% off (2.79% to 2.33%) at no cost in power. Nearly all of the rest would go with bottom-plate
timing, in which each top-plate switch opens a little before the bottom-plate switches of its
capacitor. That takes two delayed phases from the clock generator and a wire pair through every
switch column. We did not do this, because the error sits under a third of the ±8% limit at every
corner (doc/crossings.md and the results table in the README).

## With the layout

Since resonator_out is drawn and extracted, the filter at tt reads fc -0.04%, bandwidth -0.68% and
gain +0.19 dB (filter_fast in the CI run of 2026-12-22 on commit ef44f52, resonator_out extracted,
the rest schematic). The layout moves the bandwidth by about -3% against the schematic with its
estimated wire loads; its units carry about 1 fF each from top to bottom plate and its routes their
own capacitance, which shift the output resonator's centre by about -0.3% (the resonator bench:
+0.31% extracted against +0.61% on the schematic without wire loads). That shift was not split
further.

## Not run

The first set was not rerun on the final design. The final design at tt is the second set's last
line: the product has had those clock drivers since then. The first set's shares were not measured
again with the resized buffer and the doubled output switches.
