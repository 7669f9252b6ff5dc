# Change of mode

Truldi's two modes are set by two inputs that come from outside: the clock rate and `range`. Every
frequency of the filter follows the clock, so the response in clocks does not change with the mode.
`range` halves every amplifier's bias, so the OTAs still settle in the slow mode's longer phase at
half the power. The datasheet gives the pairing and the order of a change (design review R8):

- fast to slow: lower the clock, then set `range`;
- slow to fast: clear `range`, then raise the clock.

Both orders pass through the slow clock with the full bias, which costs power for a few clocks and
nothing else. The other order would pass through the fast clock with half the bias, where the OTAs
are short of bandwidth.

## The run

`make mode-change` runs the whole filter at tt through both changes (`benches/mode_change.sp` in
`closing/mode_change.toml`, post script `truldi.settle`). Today the whole core and the prefilter are
extracted from their layouts; the first run below had resonator_out extracted and the other blocks
as their transistor netlists. A tone of 150 mV peak at clock/10 enters through 1 kOhm, and its
phase runs on through every change, so the filter sees one sampled sequence throughout.

| clocks | clock | range | event |
|---|---|---|---|
| 0 to 600 | 4.65 MHz | low | the tone builds up (the filter's time constant is about 80 clocks) |
| 600 | 2.325 MHz | low | the clock is lowered at a clock edge |
| 620 | 2.325 MHz | high | `range` is set, 20 slow clocks later |
| 1110 | 2.325 MHz | low | `range` is cleared |
| 1130 to 1640 | 4.65 MHz | low | the clock is raised 20 slow clocks later, at a clock edge |

The output is read at the end of each phase 1. Over a sliding window of one tone period (10 clocks)
the post script forms the tone's amplitude and the output's mean. A change has settled when both stay
within 1% of their final amplitude and 1 mV of their final mean up to the next change. Because of
the window, a count may be late by up to 9 clocks, but never early.

## Results

### With the prefilter (run MC2)

Run: `make mode-change` on commit 6eb218b (a copy in build/mode_change_tree), 2026-12-23, tt, the
whole core and the prefilter extracted. Figures from build/mode_change.log.

| change | settled after the first event (clocks) | after the last event (clocks) | largest amplitude departure (%) | largest mean departure (mV) | final amplitude (mV) | final mean (mV) |
|---|---|---|---|---|---|---|
| start, from clock 0 | 345 | | | | | |
| fast to slow (clock down, then range set) | 210 | 190 | 9.35 | 1.81 | 153.4 | 0.96 |
| slow to fast (range clear, then clock up) | 190 | 170 | 6.36 | 1.35 | 152.2 | 0.39 |

![mode change at tt](mode_change.png)

The envelope of the tone (top) and the output's mean over one tone period (bottom); the dashed lines
mark the clock changes and the red ones the changes of `range`.

Both changes settle within 210 clocks of their first event (90 us at the slow clock), inside the
400 clocks of design review R8, but five to ten times later than without the prefilter (below). The
cause is the prefilter's phase at the tone. Between the two steps of a change the tone is at
clock/10 of the slow clock, 232.5 kHz, while the prefilter still has (or already has) its fast-mode
cutoff. Its phase there is -42.7 deg, against -84.0 deg in the slow mode
(`truldi.aaf.response(232.5e3, rng=0 or 1)`, the realised sections at tt). Setting or clearing
`range` therefore steps the phase of the tone that reaches the sampler by 41 deg. The filter follows
the new phase with its own envelope time constant (80.2 clocks, the slowest pole of the charge model
of the drawn counts, `truldi.recovery.own_tau_clk`), and while the old and new
responses cross, the amplitude dips by up to cos(41/2 deg), about 6%. The run reads 9.4% and 6.4%,
since the prefilter's own transient adds to it. The dip is the filter's narrow band tracking a phase
step, not a fault, and any order of the two steps passes through it. Only a change in which the
clock and `range` switch at the same clock edge would avoid it, and that was not run.

### Before the prefilter (run MC1)

Run: `make mode-change` on commit 5086a31 (a copy in build/mode_change_tree), 2026-12-22 15:43 to
16:22 UTC, tt, resonator_out extracted. Figures from build/mode_change.log. Its plot is no longer
committed; doc/mode_change.png is run MC2's.

| change | settled after the first event (clocks) | after the last event (clocks) | largest amplitude departure (%) | largest mean departure (mV) | final amplitude (mV) | final mean (mV) |
|---|---|---|---|---|---|---|
| start, from clock 0 | 348 | | | | | |
| fast to slow (clock down, then range set) | 37 | 17 | 1.42 | 1.26 | 155.4 | 0.75 |
| slow to fast (range clear, then clock up) | 18 | 0 | 1.50 | 1.26 | 155.5 | 0.22 |

Neither change disturbed the response for long then. The tone's amplitude moved by 1.5% at most,
against the 1% tolerance, and was back within 37 clocks of the first event (16 us at the slow
clock). The filter's own time constant (about 91 clocks for the counts of then) did not show, since the poles, in clocks,
are the same in both modes. Each change moved the output's mean, which is the filter's offset, by
about 1.3 mV for a few clocks while the bias settled to its new current.

## What was not run

- Only tt. The corners were not run, nor mismatch.
- Only the order that the datasheet gives. A change in the other order (the fast clock with half the
  bias) was not run.
- The start from a held clock, or a change of rate in the middle of a phase, was not run: the bench
  changes the rate at a clock edge.
