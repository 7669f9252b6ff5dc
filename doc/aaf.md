# Anti-aliasing prefilter

The prefilter `aaf` (spice/aaf.sp) is a fourth-order continuous-time lowpass between the filter's
input `in` and the input branch of resonator_in. A switched-capacitor filter samples its input
once a clock, so a tone at k fclk +- fc lands on the passband with the passband's gain; the
prefilter attenuates those images before the input capacitor samples them. It is two unity-gain
Sallen-Key sections in cascade, each with its own two-stage amplifier (`xschem/aaf_amp.sch`), and
its response is a Chebyshev lowpass with 0.02 dB of ripple up to 1.45 fc (674 kHz in the fast
mode, 337 kHz in the slow mode) and its -3 dB point near 2.0 fc. The design values and the
response live in `truldi/aaf.py`. Every figure above the section "Layout" comes from the schematic (xschem leaf
cells netlisted by `make netlist`, the hand-written spice/aaf.sp with estimated wire loads, ngspice,
the kit's corner models); the bias block and the clock generator in the benches are signoff's
extractions of their drawn layouts.

| port | direction | description |
|---|---|---|
| in | input | the filter's input, through the source's 1 kOhm |
| ins | output | drives resonator_in's input branch (11 units switched onto it in phase 1) |
| range | input | high for the slow mode: every capacitor doubles |
| agnd | supply | analog ground (vdd/2), the reference of the C2 capacitors |
| vbn | input | from `bias`: the amplifiers' tails and output sinks mirror it, so their current halves with range |
| vdd, vss | supply | |

## Why Chebyshev

The locked corners move resistors and capacitors together. With res_high_po and 3 x 3 um MIM
units the kit puts RC at 1.37 of nominal at ss_hot and at 0.71 at ff_cold (`signoff sim` of one
resistor and one unit at each corner): the unit's edge moves its capacitance by +18% and -16%,
more than the plan's estimate of 0.76 to 1.32. A fourth-order Butterworth response at 1.9 fc then
moves its gain at fc by -0.28 dB from tt to ss_hot, against the budget of +-0.3 dB, and leaves the
image fclk - fc 42.1 dB down at ff_cold. A Chebyshev response stays within its ripple over the
whole spread. With 0.02 dB of ripple to 1.45 fc its ideal gain at fc moves by 0.02 dB and the image
is 45.8 dB down at ff_cold (tests/test_aaf.py checks both responses). The cost is a first section
with Q 1.82 instead of 1.31, which asks more of the amplifier (below).

## Sections and values

With R1 = R2 = R, a unity-gain section has Q = sqrt(C1/C2)/2 and f0 = 1/(2 pi R sqrt(C1 C2)).

| section | design f0 (fast) | design Q | R1 = R2 | C1 | C2 | copies (slow) |
|---|---|---|---|---|---|---|
| a (first) | 893.7 kHz | 1.822 | 4 segments of W 0.69 L 42.89 um, 82.9 kOhm | 370 units, 7.34 pF | 25 units, 0.50 pF | 370 and 25 units |
| b (drives ins) | 690.8 kHz | 0.583 | 4 segments of W 0.69 L 48.87 um, 94.2 kOhm | 141 units, 2.80 pF | 100 units, 1.98 pF | 141 and 100 units |

Hold capacitor on ins: 50 units (0.99 pF), five times the 10 sampled units. Resistances are at tt.

C2 of each section is within a unit of its ideal value at 100 kOhm. R and C1 were then set on the
transistor prefilter at tt from its AC response, by fitting a pair of poles to each section
(`aaf_response`, below) and scaling R for f0 and C1 for Q until both matched. At the first values (C1 cut by a one-pole
estimate of the amplifier's term, 294 units) section a came out at 832 kHz with Q 1.62. The unity-gain follower's finite gain adds
s^2 R1 C1 / wT to the section's denominator, and the resistors' own capacitance and the estimated
wire loads add to C2 and to the middle node. Together they put the realised f0 13% (section a) and
6% (section b) under that of the drawn values with ideal amplifiers. The fixed parasitics weigh half
as much against the doubled capacitors of the slow mode, so the slow mode comes out higher (section
a by 2.4% in f0 and 2.7% in Q). The fast mode was therefore set 2.2% low in f0 with Q on the design,
which splits the difference in f0 between the modes.

The slow mode switches in an equal copy of each capacitor. The copy of C2 hangs from the amplifier's
input and reaches agnd through one nfet_01v8_lvt (W 6, gate on range), which is fully on at agnd
(0.37 kOhm measured for W 20 at ss_cold, so about 1.2 kOhm for W 6) against R2's 83 to 94 kOhm. The copy of C1 hangs from
the section's output, with its bottom plate there, and reaches the middle node through a tgate
(the project's cell, range and its complement), because the middle node swings with the signal: an
nfet_01v8_lvt of W 20 alone measured 2.5 kOhm at agnd + 0.1 V and 45 kOhm at agnd + 0.2 V at ss_cold. The tgate's
1.1 to 1.2 kOhm against 7.3 pF puts a zero near 20 MHz, far above the slow cutoff. In the fast mode
each copy's free plate floats on its switch.

## Amplifier

`aaf_amp` is a two-stage Miller amplifier with a class-A output, wired as a unity-gain follower in
each section: an nfet_01v8_lvt pair (W 28, L 0.5, 10 uA each in weak inversion) on a pfet_01v8_lvt
mirror, a 20 uA tail of two vbn units, a pfet_01v8_lvt common-source output stage with a 50 uA sink
of five vbn units, and a 60-unit MIM Miller capacitor in series with a 5.2 kOhm res_high_po zero
resistor. The reasons for each size are in the schematic. The sinks are plain mirrors of the bias
block's unit (W 2, L 1), so the current is 10 and 5 uA a unit in the two modes. Because the pair's gm
follows the bias block's resistor and Cc is a MIM unit, the amplifier's bandwidth follows 1/(R C)
roughly, and its share of each section's f0 and Q moves little over the corners; section a's Q
still rises by 1.7% at ss_cold and ss_hot (`aaf_response`, run C), which is most of the gain spread
in the results.

The prefilter holds 22 transistors: 7 in each amplifier, 2 in each of the two tgates, the 2 nfet
switches and the 2 of range's inverter. That is two over the aim of 20, because the C1 copies need
tgates and a complement of range.

## Benches

| bench | what it does | row |
|---|---|---|
| `aaf_alias` | the prefilter through 1 kOhm, the drawn bias and clock generator, resonator_in's input branch (c1in and its five switches, the top plate's rest nodes on agnd). Five transients, one a tone: fc, fclk - fc, fclk + fc, 2 fclk - fc, 2 fclk + fc, each of 0.1 V, rising under a six-clock raised cosine. The fc tone runs 45 clocks, each image 24. `truldi.aafbench` samples the input capacitor 0.5 ns before each fall of p1, fits a sine at fc plus a constant to the last 20 (fc) or 10 (images) samples, and divides by the tone's amplitude at `in`. After the tones the deck measures the prefilter's parts for the model (benches/aaf_parts.inc), and the post script runs the model at them (doc/model.md) | aaf_alias, aaf_gain, aaf_current, aaf_model_agreement |
| `aaf_loop` | Middlebrook double injection at each amplifier's output (the section's `drv` port against its `out` node), which opens both of the section's loops; section b with the hold capacitor and the input branch in phase 1 and in phase 2 | aaf_stability |
| `aaf_response` | AC response of each section from `in`; `truldi.aafresponse` fits a pair of poles to each | none |

`aaf_gain_db` is the gain at fc from `in` to the sampled input less its value at tt in the same
mode. Run B (commit e0d98f1 in build/tree_B,
`signoff sim signoff/truldi.toml aaf_alias --corner tt --at rng=0,1 -j 2 --out build/runB_tt`)
read -0.0318 dB fast and +0.0728 dB slow on the schematic; since the block is drawn,
`truldi.aaf.GAIN_TT_DB` holds the drawn prefilter's values (section "Layout"). `truldi.aaf.REALISED` holds the sections of run C at tt. `aaf_settle_pct` compares the sampled input at the end of phase
1 with ins at the end of phase 2, half a clock earlier, when ins has recovered from the input
switch's kick; it reads how far ins is from its settled value when the sample is taken.

## Results

Run C is commit d94c842, copied with `git archive` into build/tree_C with the built layouts of
bias and clkgen, and run there:

    signoff sim signoff/truldi.toml aaf_alias --corner tt,ss_cold,ss_hot,ff_cold --at rng=0,1 -j 2 --out build/runC_alias
    signoff sim signoff/truldi.toml aaf_loop --corner tt,ss_cold,ss_hot,ff_cold --at rng=0,1 -j 2 --out build/runC_loop
    signoff sim signoff/truldi.toml aaf_response --corner tt,ss_cold,ss_hot,ff_cold --at rng=0,1 -j 2 --out build/runC_response
    signoff sim closing/crossings.toml aaf_alias aaf_loop --corner ss_cold_typrc,ff_hot_lowv,ss_lowrc_hot,ff_highrc_cold --at rng=0,1 -j 2 --out build/runC_cross

Schematic, run C, the four locked corners:

| figure | limit | mode | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| alias rejection, worst image (dB) | >= 40 | fast | 60.32 | 68.91 | 68.65 | 47.61 |
| | | slow | 59.38 | 69.42 | 69.45 | 46.27 |
| gain at fc against tt (dB) | -0.3 to +0.3 | fast | 0.000 | +0.111 | +0.119 | -0.009 |
| | | slow | 0.000 | +0.058 | +0.067 | -0.017 |
| gain at fc from in (dB) | | fast | -0.032 | +0.079 | +0.087 | -0.041 |
| | | slow | +0.073 | +0.131 | +0.139 | +0.056 |
| phase margin, least (deg) | >= 60 | fast | 86.2 | 91.1 | 89.2 | 82.7 |
| | | slow | 74.3 | 78.2 | 77.2 | 71.4 |
| phase margin, section a (deg) | | fast / slow | 109.3 / 94.3 | 113.9 / 98.0 | 112.7 / 97.2 | 104.7 / 91.0 |
| supply current (uA) | <= 300, fast at tt | fast | 143.8 | 108.2 | 136.6 | 154.6 |
| | | slow | 74.7 | 56.8 | 71.4 | 80.0 |
| sampled input against settled ins (%) | within 0.3 | fast | -0.002 | -0.061 | -0.033 | +0.004 |
| | | slow | -0.003 | -0.057 | -0.043 | +0.002 |

The worst image is fclk - fc at tt and ff_cold, where the prefilter's own rejection sets it, and
2 fclk - fc at ss_cold and ss_hot, where the lowpass has fallen further at fclk - fc and what passes
at 8.8 MHz sets it (not analysed further). Section b's phase margin is the least of each run; it is lowest in
the slow mode, where the output stage has half its gm against the same hold capacitor.

Note (run D of doc/model.md, schematic): at ss_cold and ss_hot that worst image was the transient's
own error, not the prefilter. An AC run of the same circuit with phase 1 held (a scratch deck, not
kept) read 2 fclk - fc at ss_hot 81.9 dB down in the fast mode, where the bench read 68.6 dB, and the
bench's error fell with the square of its step. The images at 2 fclk -+ fc now take a step of a 120th
of their period, and the worst image is fclk - fc at every locked corner: 70.70 / 69.42 dB at ss_cold
and 72.59 / 71.45 dB at ss_hot (fast / slow), within 0.2 dB of the AC run. tt and ff_cold read as in
run C, and the bench's other figures did not move.

Sections fitted by `aaf_response` (run C), f0 in kHz at each mode's own scale and Q:

| section | mode | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| a | fast | 873.9, 1.821 | 674.8, 1.852 | 640.8, 1.852 | 1220.7, 1.794 |
| a | slow | 457.6, 1.872 | 351.2, 1.881 | 333.3, 1.886 | 644.2, 1.858 |
| b | fast | 675.5, 0.584 | 521.0, 0.589 | 493.9, 0.589 | 947.3, 0.579 |
| b | slow | 346.2, 0.599 | 266.0, 0.601 | 252.0, 0.602 | 487.8, 0.596 |

Crossings of closing/crossings.toml (doc/crossings.md), schematic, run C:

| figure | mode | ss_cold_typrc | ff_hot_lowv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|---|---|
| alias rejection (dB) | fast / slow | 59.03 / 58.03 | 62.60 / 61.95 | 48.31 / 46.97 | 70.33 / 69.82 |
| gain at fc against tt (dB) | fast / slow | +0.019 / -0.003 | +0.021 / +0.011 | +0.012 / -0.029 | +0.099 / +0.094 |
| phase margin, least (deg) | fast / slow | 88.7 / 76.5 | 83.7 / 73.4 | 83.7 / 72.6 | 88.5 / 75.8 |
| supply current (uA) | fast / slow | 129.3 / 67.8 | 150.2 / 77.7 | 213.0 / 111.2 | 103.3 / 53.6 |

Every row is met at every locked corner and crossing in both modes. The gain's spread follows the
high resistor and capacitor corners (ss_cold, ss_hot, ff_highrc_cold), where section a's Q is
highest.

## How the benches were checked

Settling of the tones. With the fc tone run for 50 clocks and each image for 30 (scratch copies of
the aaf_alias deck of commit 1eb2616 with `--at nfc=50 --at nimg=30`, at tt, ss_cold and ff_cold in
both modes), fits of 20 samples ending at clock 30 to 50 gave the fc gain at ss_cold settling by
clock 42 (0.080 dB at clock 42, 0.079 dB at 50), and at tt by clock 40. The first cut's 35 clocks
read it 0.053 dB high at ss_cold, so the fc tone runs 45 clocks. The images' fits of 10 samples ending
at clock 24 lie within 0.1 dB of those ending at clock 30 at all three corners.

Time step. The deck sets trtol = 20. The same deck with the default trtol (7) at tt and ff_cold in
both modes moved the alias rejection by 0.03 dB at most (60.187 against 60.160 dB at tt fast) and the
gain at fc by 0.0003 dB. At tt in both modes trtol = 20 took about 30% fewer time points and 20% less
CPU time.

The sampler's kick. The input switch takes ins down by 13.6% of its signal at the start of phase 1
at tt, 12.9% at ss_hot (median over the last 20 clocks of the fc tone in a rerun of aaf_alias at tt
and ss_hot on commit 1eb2616). At the end of phase 1 the sampled input is within 0.061% of the
settled ins at every corner, against 0.3% (`aaf_settle_pct` above).

## CPU time

| run | runs | CPU seconds (user + system) |
|---|---|---|
| aaf_alias, four corners, both modes (run C) | 8 | 245.1, 30.6 a run |
| aaf_alias, four corners, both modes, with the finer step, the parts and the model (run D of doc/model.md) | 8 | 406.3, 50.8 a run (293.8 for run C's deck just before it) |
| aaf_loop, four corners, both modes (run C) | 8 | 7.2 |
| aaf_response, four corners, both modes (run C, no row, not in CI) | 8 | 8.8 |

Times are `/usr/bin/time` around each `signoff sim`, two runs at once. The rows add aaf_alias and
aaf_loop to CI at the four corners in both modes: about 252 CPU-seconds (4.2 CPU-minutes) with run
C's deck, and about 413 (6.9 CPU-minutes) with run D's, whose finer step at 2 fclk -+ fc, parts and
model run take about 14 CPU-seconds more a run.

The prefilter also lengthens every whole-filter run once it sits in spice/truldi.sp. To estimate by
how much, filter_fast ran at tt (`signoff sim signoff/truldi.toml filter_fast --corner tt --samples
0`, the whole core extracted) on two copies of commit d94c842 at once: one as committed, and one
whose benches/filter_dut.inc put the prefilter between rin and the filter's `in` (a scratch wiring,
with the prefilter's vbn taken from the core's bias line). With the prefilter the run took 337.4
CPU-seconds against 318.9 (+5.8%), with the same number of time points (110 960 against 110 982) and
0.26 mW more power. At that share the 32 whole-filter runs of CI (about 200 CPU-minutes) grow by
about 12 CPU-minutes, so with the prefilter's own benches its share comes to about 16 CPU-minutes,
over the budget of 10. This is an estimate from one pair of runs on a shared machine.

### Attempts at the CPU budget, and the bench's own accuracy

The prefilter's own benches in CI are aaf_alias at eight corner and mode points in each of
`signoff/truldi.toml` and `signoff/aaf.toml` (the rows ask for both, on the same extraction),
aaf_loop at eight points and the planted Miller fault's eight aaf_loop runs. On the drawn block
aaf_alias takes 56 to 61 CPU-seconds a run at tt (ngspice alone 56.0 s, `/usr/bin/time` around one
run of run.sp), and 73 in `signoff/truldi.toml` once its post script's model takes the drawn wiring
(run M of doc/model.md), so its sixteen runs alone take about 17 CPU-minutes, against a budget of
10 for the whole share. Three attempts at a cheaper deck, each run with `signoff sim signoff/aaf.toml
aaf_alias --corner tt,ss_cold,ss_hot,ff_cold` on a copy of commit 2e0e9df with the change (scratch
changes, not kept), against the committed deck on the same extraction:

| attempt | change | CPU-s a run | worst image against the committed deck (dB) | kept |
|---|---|---|---|---|
| 1 | reltol 1e-3 in place of 1e-4 | 42.6 | tt -0.04 / +0.02, ss_cold -1.08 / -0.18, ss_hot +0.11 / -0.23, ff_cold +0.01 / 0.00 | no |
| 2 | attempt 1 and 30 clocks at fc, 18 an image (fitted 20 and 10) | 34.2 | tt -0.93 / -0.69, ss_cold -0.30 / -0.97, ss_hot +0.87 / -0.99, ff_cold -0.46 / -0.39; gain at fc -0.37 / -0.26 at ss_hot | no |
| 3 | attempt 1, images at 0.3 V in place of 0.1 V and the 2 fclk -+ fc images stepped at an 80th of their period | 38.5 | tt -0.03 / +0.02, ss_cold -1.10 / +0.04, ss_hot +0.07 / +0.12, ff_cold +0.01 / +0.01 | no |

(fast / slow mode; CPU-seconds a run with the model's post script, from `/usr/bin/time` around each
`signoff sim`, eight runs at once.) Attempt 2 cuts the settling: its windows start 4 and 2 clocks after the tone's
rise, where the prefilter's slowest mode (2.9 clocks of time constant at ss_hot, truldi/alias.py) has not settled. Attempt 3
reads the same ss_cold figure as attempt 1 with three times the image's amplitude, so the shift is
the tolerance's, not noise. None is kept, because each moves the worst image by about 1 dB at
ss_cold, as much as the model's agreement row allows.

The committed deck is not exact there either. At ss_cold in the fast mode the worst image, fclk - fc,
reads 75.81 dB with the committed options (reltol 1e-4, trtol 20), 75.12 dB with trtol 7 (68 CPU-s),
75.59 dB with reltol 1e-5 (100 CPU-s) and 74.73 dB with reltol 1e-3, against 75.07 dB from an AC run
of the same extraction with the sampled capacitor held on ins (scratch decks on the run folder of
`signoff sim signoff/aaf.toml aaf_alias --corner ss_cold`, commit 2e0e9df). At tt the same image
reads 64.31 dB against 64.30 dB from the AC run. So where the image is 75 dB down the bench reads it
within about 0.7 dB, and trtol 20 (taken for its speed, above) is the larger part of that. At tt it
is within 0.01 dB of the AC run; at ff_cold, where the rows have their least margin, no AC run was
made, and the worst image moved by 0.01 dB or less between the tolerances of attempts 1 and 3. The images at 2 fclk -+ fc
scatter by 1 to 2 dB between these runs.

The one saving kept: `signoff/aaf.toml` runs the post script without the model (`--no-model`),
whose figures no row of the block reads: about 5 CPU-seconds a run, 40 over its eight runs.

## Not done

- Its share of CI's CPU time is over the budget of 10 CPU-minutes (README.md, "CI time", and
  `signoff/pending`, aaf_cpu_share): the sixteen aaf_alias runs alone take about 17 CPU-minutes,
  and the three attempts above at a cheaper deck moved the worst image by up to 1.1 dB.
- The input branch in these benches is resonator_in's schematic switches with ideal rest nodes, not
  its extraction.
- No mismatch run: the rows above are at the corners and crossings alone.

## Layout

The prefilter is drawn by `layout/aaf.tcl` (`make layout-blocks`, build/blocks/aaf.gds) from the
counts and lengths of `truldi.aaf.DRAWN` (commit 4cbc70e of the prefilter), which stand in one table
at the top of the script. It measures 257.65 x 184.15 um, 0.0474 mm2, and stands under the core in
the top level (doc/top.md).

Each section's capacitors are 3 x 3 um units in one array, a on the left (33 x 30 units) and b on the
right (26 x 30). Every row holds one capacitor, its bottom plates one metal3 strip that runs out to
the right under the bottom-plate buses (out, z, vss, agnd, s2, on metal4), and every top plate drops
on metal4 to the row's track, which runs out to the left onto the top-plate buses (d2, inp, mid, s1,
on metal3). So mid, inp and the copies' free plates leave on the left, and the outputs and the other
bottom plates on the right. The hold capacitor's tracks end on the output bus instead. From the
bottom up the rows are a dummy row, the amplifier's Cc, C1's copy, C1, C2 and its copy (one row each
in section a, five each in ABBA order in section b), C1 and C1's copy again, the hold capacitor in
section b and a dummy row. C1 and its copy each take half their rows on either side of C2, so all
four share the array's middle as their centroid, and the copy's rows lie beyond C1's, where its
plates and tracks meet C1's at two rows only (the copy floats in the fast mode, so a coupling
between the two adds to C1). Each row ends in a dummy unit at both sides, and a capacitor's unused
positions, the farthest from its centre, are dummies too; a dummy's top plate is tied to its own
strip.

R1 and R2 of a section are ten res_high_po bodies (W 0.69 um) in one guard ring, D A B B A A B B A D,
turned on their side under the array, so that both resistors share one centroid and the dummies
shield the ends. Each amplifier is one stack of the kit's devices with the schematic's widths and
finger counts: M3 and M4 sharing their source, M6, the input pair in ABBA order with a dummy finger
at each end, M5 and M7. Rz is one res_high_po body beside it, and Cc sits in the array. The tgate of
C1's copy stands under the top-plate buses and the switch of C2's copy under the bottom-plate buses,
each spine straight under its bus; the range inverter stands in section a's band. A channel of
metal2 levels between the arrays and the devices carries, from the top, each amplifier's d2, the
inputs and outputs, z, mid, the link from section a to section b, and then the rails, vbn and agnd
each between vss rails. The supplies, vbn, agnd and range come down a column on the left edge from
their pins on the top edge, ins leaves at the top right and in through the bottom edge. The block
has no clock line, and the top level's phase bundle passes nowhere near it.

| pin | edge | layer |
|---|---|---|
| agnd, range, vbn, vdd, vss | top, left end (the column of the top level's left column) | metal3 |
| ins | top, right end | metal3 |
| in | bottom | metal3 |

### Checks

`signoff run signoff/aaf.toml` (commit d5537a9) passes DRC in the kit's KLayout deck and in Magic's
rules, and LVS against spice/aaf.sp with the aaf_amp and tgate leaves (the drawn bias and clkgen of
its bench pass too). The antenna check (`python3 layout/rules.py`, in `make layout-rules`) finds no
violation, and Magic's log of the drawing is clean against layout/magic_warnings.txt. In the top
level's extraction the prefilter adds 8 accepted warnings, its dummy fingers and dummy resistor
bodies whose two ends are one node.

Signoff's extraction puts these loads on the nodes that matter (fF, capacitance only):

| node | section a | section b | estimate before drawing |
|---|---|---|---|
| mid to vss and vdd | 22.8 | 11.3 | 20 |
| mid to the copy's plate s1 | 24.3 | 21.6 | |
| mid to inp (across R2) | 19.4 | 18.3 | |
| inp to vss and vdd | 11.3 | 18.3 | 15 |
| inp to the amplifier's d2 | 9.4 | 10.3 | |
| output to vss (a, ins) | 229.1 | 189.1 | 478, 221 |
| s1 to vss and vdd | 35.7 | 13.3 | 10 |
| s2 to vss and vdd | 11.2 | 37.6 | 30, 89 |

Besides these, Magic extracts 1.29 fF between each unit's own plates (the top plate's metal4 edge to
its strip), the same in every capacitor, so it scales them all by about 1.065 and leaves the ratios
alone.

### Results on the drawn prefilter

aaf_alias on the drawn prefilter, extracted by signoff, with the drawn bias and clkgen
(`signoff sim signoff/truldi.toml aaf_alias --corner tt --at rng=0,1` and then the other three
corners, commit d5537a9). The spread from tt is against the drawn prefilter's own gain at tt, which
`truldi.aaf.GAIN_TT_DB` now holds.

| figure | limit | mode | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| alias rejection, worst image (dB) | >= 40 | fast | 64.31 | 69.50 | 69.57 | 51.40 |
| | | slow | 62.60 | 69.38 | 68.83 | 49.64 |
| gain at fc from in (dB) | | fast | -0.062 | +0.039 | +0.002 | -0.065 |
| | | slow | +0.007 | +0.054 | +0.038 | +0.012 |
| gain at fc against tt (dB) | -0.3 to +0.3 | fast | 0.000 | +0.101 | +0.064 | -0.003 |
| | | slow | 0.000 | +0.046 | +0.031 | +0.005 |
| supply current (uA) | <= 300 fast at tt | fast | 144.4 | 106.4 | 135.1 | 158.2 |
| | | slow | 74.9 | 55.5 | 70.2 | 82.2 |

Against the schematic (run C) the drawn prefilter rejects the images 2 to 5 dB more and its gain at
fc at tt is 0.03 dB lower fast and 0.07 dB lower slow. The units' own fringe alone scales every
capacitor by about 1.065 and so lowers every pole by about 6%, which raises the rejection. The
sections of the drawn block were not fitted, because aaf_response opens the sections, which have no
layout of their own.

`signoff run signoff/aaf.toml` ends SIGNOFF PASS: its row aaf_alias_drawn (at least 40 dB, both
modes, the same bench on the same extraction) reads 49.64 dB at worst (ff_cold, slow). The run took
7.7 CPU-minutes (7 min 36 s user, 4 s system, one job at a time), most of it the eight aaf_alias
runs. In the top level, `signoff run signoff/core.toml` passes with the prefilter placed, and
filter_fast at tt on the whole extracted core meets its rows with the prefilter in the chain; its
prefilter_gain_db reads -0.065 dB at fc, against -0.062 dB from aaf_alias (doc/top.md).

### Stability with the drawn wiring

aaf_loop opens each amplifier's loop inside its section, and the sections have no layout of their
own. The drawn block's wiring therefore reaches the bench from its extraction:
`benches/aaf_wires.inc` holds every branch of signoff's extraction of the drawn prefilter between
the sections' nets (mid, inp, s1, s2 of each), their outputs a and ins, `in` and the static nets,
summed by pair (truldi/aafwires.py writes it from `signoff extract signoff/aaf.toml aaf`, and `make
parasitics-check` fails when the build differs from it by more than 5% or 5 fF in a branch). The
sections' inner nets are ports of aaf_section_a and aaf_section_b for this, and aaf_loop names its
nets as the extraction does, so the file is included as it is. Branches from those nets to nets
inside an amplifier or a resistor sit on agnd in the file, since a bench can't reach those nets:
each is under 14 fF. The largest branches are C1's own fringe beside C1 (478 fF in section a, 183 fF
in b), the same beside the copy of C1, the output's bottom plates to vss (229 fF on a, 189 fF on ins)
and C2's fringe (152 fF to agnd and 137 fF to its copy in section b).

Run L: `signoff sim signoff/truldi.toml aaf_loop --corner tt,ss_cold,ss_hot,ff_cold --out ...` on
the tree committed as c6b34fc (both modes, schematic sections with the drawn wiring):

| phase margin (deg) | limit | mode | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| least (section b) | >= 60 | fast | 85.4 | 90.3 | 88.4 | 81.8 |
| | | slow | 73.5 | 77.4 | 76.4 | 70.5 |
| section a | | fast / slow | 111.1 / 95.5 | 115.0 / 98.8 | 114.0 / 98.1 | 107.2 / 92.5 |

The same bench without the wiring (commit 2e0e9df, `--corner tt,ff_cold`) reads 89.8 / 77.0 deg
(fast / slow) at tt and 86.9 / 74.7 at ff_cold for section b, and 120.7 / 101.8 and 118.4 / 100.1 for
section a. The drawn wiring takes 3.5 to 5.1 deg from section b and 6.3 to 11.2 deg from section a,
whose output carries 1.25 pF of wiring beside C1 and its copy; the least margin, 70.5 deg at ff_cold
in the slow mode, stays 10.5 deg above the row.

### Not done on the layout

- aaf_response probes the sections without the drawn wiring, and `truldi.aaf.REALISED` is the
  schematic's fit with the old estimates (run C); the model no longer takes it (doc/model.md).
- Branches from the sections' nets to the amplifiers' inner nets sit on agnd in aaf_loop (above).
- No mismatch run on the drawn prefilter.
