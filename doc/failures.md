# Truldi: design failures

Each design failure met so far, with its cause and its fix. Figures are from ngspice on the schematic
netlists (scratch decks with the kit's models, or `signoff sim` where a bench is named), unless the
note says otherwise.

## OTA (`xschem/ota.sch`)

**Input pair stopped ngspice.** The nfet_01v8_lvt input pair with fingers of 1.25 um (W/nf) stopped
ngspice with "Pclm is not positive".
Cause: the kit's binned lvt models cover only some finger widths.
Fix: fingers of 7 um at L = 0.5.

**Hold-phase phase margin 55.6 deg at tt.** With the light load and a feedback factor of about 0.87,
the loop crossed over at 251 MHz with 55.6 deg, under the 60 deg row (ota_stability).
Cause: the pole of the folding node, near 370 MHz.
Fix: a 1 pF MIM capacitor on the output and a wider pair (W 56 to 84 um): 72 deg at tt and 70.6 deg
at ff_cold (`signoff sim signoff/truldi.toml ota_loop`).

## Compensation buffer (`xschem/buffer.sch`)

**Gain 22 dB.** The diff pair with a pfet_01v8 mirror had 22 dB of gain.
Cause: the mirror's |Vgs| of about 1.27 V put the diode node at 0.42 V, which left the pair near triode.
Fix: a pfet_01v8_lvt mirror (|Vgs| about 0.95 V). It also nulls the systematic offset.

**Cascode bias with a zero-current state.** In the cascoded redesign, the first cascode gate bias took
its current from the main mirror; at ff_cold the cell found an operating point with no current (output
0.71 V).
Cause: that bias depended on the loop it biased.
Fix: a separate one-unit branch (M9, M8, M5) from vbn feeds the cascode-gate diode M6.

**Offsets read wrong at the default tolerance.** Four identical buffer copies at ss_cold read 0.50 to
1.21 mV of offset against a true -0.27 mV (buffer_loop, operating point).
Cause: ngspice's default reltol of 1e-3 on 0.85 V nodes. A gain error read from a +-5 mV DC sweep
was wrong the same way (0.46% against 0.26%).
Fix: `.option reltol=1e-5` in buffer_loop, and the gain error read from the AC response at 10 Hz.
The first buffer's recorded offset (mean -1.0 mV, sigma 1.73 mV) was read before this fix.

**Singular phase-2 load.** The bench's phase-2 load left the node between Cc and the model virtual
ground without a DC path.
Fix: 1 GOhm to agnd on that node in the bench.

**Output capacitor too large for settling.** A 35 x 35 um output MIM gave 81 ns of fast settling at
ss_cold once the capacitors were MIM at their high corner.
Fix: 20 x 20 um with a series res_high_po (zero near 0.7 GHz), the pair reshaped to W = 80 L = 0.45.

**Settling judged on the wrong event (design review R12).** The 5 mV input step of the old bench settled
in time, but the real event, c12's bottom plate swinging 0.3 V while its top plate and Cc land on the
buffer, left Cc's top plate 62 uV off at the end of the phase (ss_cold, fast, one tgate a switch).
Cause: the kick moves the output by 30 to 70 mV, and Cc then settles through its switches and 1/gm.
Fix: the bench's settling case is that kick, judged on the voltage across Cc; the tail went from 28 to
44 units, the pair to W = 90 L = 0.35, and every switch on a buffer output to two tgates. Left at
ss_cold fast: 11.2 uV across Cc (4.8 uV on the top plate) against about 5 uV. filter_fast then read
gain_db +0.15 at ss_cold against +0.13 at tt (+0.46 at ss_cold before).

**Bench cases coupled.** The first kick bench read 111 ns of settling at tt fast, where the error had
fallen below 0.01 uV by the end of the phase.
Cause: all cases shared agnd (through 10 Ohm) and vbn, so the slow case's kick, 110 ns later,
reached the fast one, and the AC cases reached one another through the tail devices' gates.
Fix: the kick cases take agnd from an ideal source, and every case has its own bias cell.

**Tail current alone falls short on Cc's charge.** Twice the old tail current (56 units) with the
output switches doubled still left 9.5 uV across Cc at ss_cold fast.
Cause: Cc's bottom-plate switch to agnd (one tgate, 1.13 kOhm at ss_cold) is then the largest
resistance in Cc's path. With it doubled too, the error was 1.5 uV at 44 units (scratch run), but
filter_fast at ss_cold did not move (gain_db +0.148 against +0.150).
Fix: 44 units with the output switches doubled; Cc's switch to agnd stays one tgate, and the 11.2 uV
left across Cc (4.8 uV on its top plate) is recorded as buffer_loop's figure.

**Input capacitance 68.6 fF at ss_lowrc_hot (crossing, open).** buffer_loop at ss, 1.7 V, 85 C with
low resistors read 68.6 fF in fast mode against about 60, and 0.63% of gain error against 0.7.
Cause: the bias gives 1.6 times its design current there, so the tail M7 (Vds 0.21 V, Vdsat 0.26 V)
and the cascode M1c (Vds 0.16 V, Vdsat 0.14 V) are at or near triode with the pair at agnd = 0.85 V.
With the input 0.1 V higher the capacitance is 63.8 fF (scratch runs from the run's deck).
Fix: none yet. A tail with less Vdsat needs another unit than the bias's, and the cell is drawn in
resonator_out. The filter meets its rows at that crossing (doc/crossings.md).

## Bias (`xschem/bias.sch`)

**Pull-up stopped ngspice at ss and ff.** The weak start-up pull-up, pfet W = 0.42 L = 20 (and
W = 0.55 L = 10), stopped ngspice at the ss and ff corners with "Pclm is not positive".
Cause: the kit's narrow, long bins.
Fix: W = 1 L = 20.

**Cascoded units read low.** With plain output diodes, the cascoded unit sinks and sources carried 4 to
8% less than the diode current, which put ss_cold at -30% of the design current.
Cause: the diode's Vds equals its Vgs, while a unit sits at about 0.3 V behind its cascode.
Fix: cascoded replicas as the output devices, with vcn and vcp taken from the core.

**Scratch runs 3% off the sign-off.** Scratch ngspice runs of the bias gave currents 3% away from
those of `signoff sim`.
Cause: signoff's start-up file sets `ngbehavior=hsa`, and the scratch runs did not.
Fix: scratch runs use the same setting.

**bias_startup prints no figure at two crossings (open).** At ss_lowrc_hot the design-value copy
reads 16.0 uA (range 0) against the hand value of 10 uA, and at ff_highrc_cold its cascoded readers
read 6.8 uA. Both lie outside the bench's +-30% window, so the bench prints no figure.
Cause: the window was set for the locked corners, while a constant-gm bias follows 1/R^2 and the
mobility, so its current moves by -32 to +60% over the crossings.
The cell is not at fault: the run logs show every current of xa0 and xa1 in band within 0.094 us of
the supply reaching 95%, at both ramps.
Fix: none yet. The window in `benches/bias_startup.sp` has to follow the corner.

## Transmission gate (`xschem/tgate.sch`)

**Nearly off at mid-rail when slow and cold.** Standard nfet_01v8 and pfet_01v8 gates are nearly off
at mid-rail at ss_cold and 1.7 V: 5.8 kOhm at W = 8 / 8 um; W = 25 / 25 um gives 1.35 kOhm but 3.6 mV
of charge injection on 2 pF.
Cause: at mid-rail both devices have little overdrive at the slow corner and the low supply.
Fix: low-Vt devices, nfet_01v8_lvt W = 6 L = 0.15 nf = 2 and pfet_01v8_lvt W = 8 L = 0.35 nf = 2:
1126 Ohm and 0.93 mV at ss_cold.

**Cc's switches miss the switch budget at ss (open).** tgate_check on Cc of resonator_in (5.15 pF
with wire) gives a time constant of 6.15 ns at ss_cold and 4.70 ns at ss_hot, against a third of
the slowest integrator's closed-loop time constant (4.16 and 4.23 ns).
Cause: xscc_b and xscc_c are single tgates on the largest capacitor of the filter.
Fix: none yet. Doubling xscc_c left filter_fast at ss_cold unchanged (buffer notes).

## Benches (`benches/`)

**`gt` as a node name.** In ngspice `gt` is an operator, so a node named gt breaks `let`.
Fix: no node is named after an operator.

**Vectors and failed conditions.** A vector lives in the plot where it was made, and an `if` whose
condition fails to evaluate counts as false.
Fix: each check is written to pass only when its condition is true, so a check that can't be evaluated fails.

**ngspice's own `meas` printouts read as figures.** signoff reads every `name = number` line, and
ngspice prints each `meas` result that way (for example `ugb = ...` in Hz).
Fix: `meas ... > /dev/null` keeps them out; only the bench's `echo` lines give figures.

**ota_loop's loads were estimates.** The deck took 3 pF of Ck and 5.3 pF on the virtual ground
for every case, and 0.5 to 3.5 pF of output load, from the architecture (design review R3).
Fix: `benches/ota_loads.inc` is written by `python3 -m truldi.loads` from the design module's
counts and wiring. With it (tt, ss_hot, ff_cold) the least phase margin is 67.8 deg (L2 holding,
ff_cold), and the slowest case, C2 holding with Cc on its virtual ground and 4.8 pF on its output,
reaches 33.0 MHz at ss_hot against the 28.9 MHz it needs (`signoff sim ... ota_loop`).

**Clock generator bench printed nothing.** A vector computed after `op` was gone once `tran` ran.
Fix: the operating-point flag is kept as a shell variable (`set`), which lasts across analyses.

## Pulse fit (`truldi/fit.py`)

**Plain equation-error fit gave a narrow band.** On synthetic pulse responses of the ideal filter with
3 uV rms of sample error on a 9 mV response, a plain ARX fit gave a bandwidth about 80% narrow while
its residual sat at 0.5%.
Cause: in the narrow band the lagged outputs are nearly collinear, so small sample errors steer the
equation-error solution.
Fix: the equation-error fit is repeated on data prefiltered by the last denominator
(Steiglitz-McBride) until it stops moving: fc within 0.02%, bw within 0.3% and gain within 0.2 dB at
100 uV rms (synthetic runs).

**A run cut short gave figures.** A samples file cut at a row boundary at 240 of the 400 clocks was
fitted and printed figures (design review R16).
Cause: the fit asked only for 200 samples.
Fix: the run must hold the bench's clock count (`--clocks`, default 400), counted in clock edges and
in time.

**A slow transient biased the gain.** 0.2 mV decaying over 400 clocks, not from the filter's poles,
moved the gain by 0.08 dB and passed the residual check (synthetic runs).
Cause: the model held a constant but nothing that drifts, so B and A took the transient up.
Fix: a drift term, a ramp at the output, in every pass: 0.014 dB for the same case. A transient
of 200 clocks, near the filter's own decay, still moves the gain by 0.04 dB (stated in
tests/test_fit.py).

**Gain scatter at 30 uV rms (open).** Over 80 synthetic runs with 30 uV rms of sample error, the
gain read 0.064 dB rms and 0.136 dB at worst, 13 runs over 0.1 dB; centre and bandwidth stayed
within 0.010% and 0.21%.
Cause: the start-state terms can take up any free response of the poles, so B rests mainly on the
16 samples before the pulse.
Not fixed: a pulse at clock 50 cuts the scatter sixfold, but the pulse is set by the bench
(`benches/filter.inc`). It stays a listed miss in tests/test_fit.py. The transistor run at tt fits
with a residual of 0.03%, a tenth of these cases'.

## Netlisting (`Makefile`)

**Subcircuit wrapper left commented out.** With xschem 3.4.7, `--tcl 'set top_subckt 1'` left the
`**.subckt` line commented out.
Cause: this xschem's variable is `top_is_subckt`.
Fix: the Makefile sets `top_is_subckt 1`, and checks that each netlist starts its `.subckt`.

**An unset PDK_ROOT gave "xschem wrote no netlist".** The message named neither the variable nor
the kit (design review, lesser points of the second round).
Fix: `make netlist` checks first that `$PDK_ROOT/sky130A` holds the kit's xschemrc and says what
PDK_ROOT must hold when it does not.

## Finite-gain compensation (`truldi/design.py`)

**A buffer on one virtual ground left Q 16% low.** With the buffer on one integrator's virtual ground
only (its input capacitors resting on the buffer output) and Cc injecting into the other integrator,
the exact charge equations of the resonator still gave Q -16% and f0 -1.6% at A = 100 (design module,
model). No wiring of a single capacitor on one virtual ground met f0 within 0.1% and Q within 1% for
A >= 100.
Cause: the input capacitors of the other integrator still arrive away from its virtual-ground voltage,
so its charge transfer stays incomplete (the phase error of eq. 19b in "Monolithic IF filter in SC technique", which acts as a loss).
Fix: the buffer is shared between the two virtual grounds of the resonator: each integrator's input
capacitors rest on it while that integrator holds, and Cc injects the sensed charge during the
receiving integrator's hold phase. The design module's search over the wirings found this wiring and
the value of Cc (truldi/design.py).

**The compensation needs a real buffer's gain in its proof.** The design module's first check of the
compensated resonators used a unity-gain buffer. With the buffer's measured gain (0.986 at tt,
buffer_loop), Q came out 1.7 to 1.9% low at A = 100 (model), over the 1% bound.
Cause: every input capacitor rests on the buffer's copy of its virtual ground, so the buffer's gain
error leaves that share of the phase error (eq. 19b) in place.
Fix: the 1% bound is shown for a unity-gain buffer (tests/test_design.py); with the measured gain the
test holds Q within 2% at A = 100 and within 1% from A = 250, and the buffer's gain error is now a
budget of its own (at most 0.7%).

**The shared buffer's switched input was a loss and a growing mode.** The shared buffer reached
both virtual grounds through two input switches. Counting the whole input node (gate, about 20 fF of
wire and both switches), Q came out -1.0 to -2.2% at A = 100, and no Cc brought it within 1% (design
review R13). With one C-integrator OTA saturated and the others at A = 285, the charge model had a real
pole at z = 1.047 (R14).
Cause: each half clock the input node's charge moved from one virtual ground to the other, a loss of
Cbin/(A Ck) a clock that Cc does not see; with a dead C integrator the same path fed its displaced
virtual ground into the L integrator with a positive sign.
Fix: one buffer on each virtual ground, wired for good, as in the reference's section 3.2 (a second
buffer a resonator, two switches fewer). Cc searched again with each buffer's gate on its virtual
ground: 248 and 194 units. No set of saturated OTAs leaves a pole outside the unit circle, and the
residual error falls as 1/A: f0 within 0.1% and Q within 1% from A = 200, not from A = 100 (at
A = 100, f0 -0.16% and Q +1.6%; tests/test_design.py lists those cases as misses). The OTA's
lowest open-loop gain over the corners is about 285 (ota_loop, ss_hot).

## Passband ripple (`truldi/design.py`)

**Ripple of 0.38 dB from a 0.1 dB ladder.** The charge model of the drawn counts ripples by
0.376 dB (peaks +0.359 and +0.455 dB over +0.079 dB), and that of the ratios they were rounded from
by 0.188 dB (`python3 -m truldi.ripple`, charge model with ideal amplifiers).
Cause: in the frame of the LDI integrators each bilinear termination acts as its prototype value
times cos(pi f / fclk), 4.9% short at fclk/10 (0.078 dB of the excess, and its slope across the band
0.011 dB). The rounding search then scored the centre, the bandwidth and the gain only, while the
terminations and couplings of 3 to 6 units that set the ripple landed up to 7.8% off their ratios
(0.187 dB more).
Fix: each termination pre-distorted by 1/cos(pi/10) (ratios 0.111 dB), and the ripple in the
rounding score. The search's counts ripple by 0.076 dB within the same arrays, and both resonators
are now drawn to them: the transistor filter at tt ripples by 0.074 dB fast and 0.068 dB slow,
against 0.396 and 0.402 dB with the earlier counts ("Passband ripple", section "The redraw").

**A search that moved once its counts were drawn.** With `UNITS` set to the search's own counts,
`unit_design()` returned another set (ck1 165, ck3 140, c43 122, Cc 270 and 211 among them).
Cause: its starts took Ck2 and Ck4, and each Cc's estimate, from `UNITS`, the drawn table, so
drawing its result changed its input.
Fix: the starts take them from the table drawn before (`UNITS_EARLIER`); `unit_design()` then
returns the drawn counts, with the redrawn wiring too.

## Whole filter (`benches/filter.inc`, `spice/`)

**Gain +1.75 dB at ss_hot and a runaway Q at ss_cold with the first buffer.** filter_fast (schematic)
read gain -0.08 dB at tt but +1.75 dB (bandwidth -4.1%) at ss_hot, and at ss_cold bandwidth -81% and
gain +10 dB: the filter near oscillation. The same run with the compensation switches held open read
gain -0.08 dB at ss_hot; with every OTA doubled it still read +1.23 dB at ss_hot.
Cause: the compensation buffer (0.1 mA, sized for a 3 pF load) drives Cc and the resting input
capacitors, up to about 8 pF in one phase, and did not settle within the phase at the slow corners;
its late copy of the virtual ground turned the compensation's charge into negative damping.
Fix: three times the buffer's current (an m=3 instance as the test): gain +0.01 dB at ss_hot, +0.46 dB
at ss_cold, +0.08 dB at tt, +0.02 dB at ff_cold (filter_fast, schematic, nominal); the buffer is
resized for that load (buffer_loop now carries it).

**Power measure printed nothing.** The filter deck's `meas ... from={100*tclk}` inside `.control`
failed: parameters are not seen there, and a measure in the netlist part left no vector that the
control section could read.
Fix: the control section measures from `time` itself (the last 300 of the 400 clocks), starts each
measured value from one that fails its check, and quits with an error when a measure found nothing.

**The extracted filter ran five times as long as the schematic.** With resonator_out put back as
Magic's flat extraction, a 40-clock filter run took 505 s against about 100 s, and a 400-clock run
passed signoff's 30-minute limit with eight runs at once.
Cause: the flat netlist gives every finger of every device an instance of its own (616 transistors in
resonator_out against 89 devices with fingers), and each is evaluated at every time point. The
parasitic capacitors cost little: without them the run took as long.
Fix: `make layout` writes the project's own extraction (layout/extract.tcl), Magic's flat capacitance
extraction as signoff runs it with `ext2spice merge conservative`, which merges the fingers of a
device (their four terminals are the same) into one instance, written with its whole width and nf
fingers (layout/ports.py; see the next note); signoff matches it against the schematic, and the
configurations simulate it (`extracted`). The 40-clock run took 100 s, with the
same power to 1e-4. The filter benches may run 90 minutes (`minutes`).

**Offset under mismatch three times too large with the merged extraction.** The CI run of commit
ef44f52 read the filter's offset at tt over eight mismatch samples as 9.7, 0.1, 19.2, 7.6, -6.6, 6.2,
-30.0 and -0.7 mV (sigma 14.6 mV, the row's mean -+ 3 sigma -43 to +45 mV against +-20), where the
schematic had read -8.5 to +9.6.
Cause: `ext2spice merge` writes N fingers as one finger's width with M=N, and ngspice gives such
copies one mismatch draw sized for one finger, so each device's mismatch came out sqrt(N) times too
large (up to 6.6 times for the buffer's 44-finger tail).
Fix: layout/ports.py writes each merged device as the schematic does, the whole width with nf=N and
the diffusion of all N fingers, so that its draw is sized for its whole area.

**Recovery runs cut off at 30 minutes.** The first `make recovery` left the rail-start runs with no
figures: signoff ends a run after 30 minutes, and 800 clocks took longer with eight runs at once.
Fix: the recovery benches may run 120 minutes.

**Included netlists not found.** A deck's `.include spice/...` found nothing.
Cause: `signoff` resolves a deck's `.include` relative to the deck's own file, not to the run folder.
Fix: the decks include `../spice/...`, relative to `benches/`.

## Layout (`layout/resonators.tcl`, formerly `layout/resonator_out.tcl`)

**Every device drawn at the origin.** The kit's `sky130::*_draw` procedures reset the box to the origin,
so devices drawn in one cell landed on top of each other.
Cause: the procedures are written to fill a cell of their own.
Fix: each device is a cell of its own (`magic::gencell_makecell`), placed with `getcell`.

**N-well spacing between stacked pfets (nwell.2a).** The wells of pfets stacked 0.8 um apart (ring to
ring) were 0.27 um apart.
Cause: each kit pfet carries its own well, 0.27 um beyond its guard ring.
Fix: the gap between neighbouring vdd wells is filled with nwell.

**Buffer: via2 within the MIM spacing (capm.8).** R1's guard ring reached the vss line on metal2
under C1, and the via2 on the line fell inside C1.
Fix: the ring taps vss through C1's own bottom plate (metal3), beside it.

**Metal3 minimum area (met3.6)** at stacked vias (R1 to C1, the array's top-plate landings).
Fix: 0.6 um metal3 pads at every stacked via.

**Unit array: bottom-plate contacts.** The kit's 3 x 3 um unit brings its bottom plate up to metal4 at
its side, 0.26 um from the next unit's top-plate stub (met4.2) and 0.75 um from the next unit's top
plate, a cross coupling between different capacitors. An erase in the unit cell did not reach it.
Cause: the paint lies in the kit's own device cell, under the unit.
Fix: the contact (via3, metal4 and its metal3 tab) is cut in the device cell itself; every bottom plate
is reached on metal3 from its channel.

**Unit array: metal3 near the capacitors (capm.11, capm.2b).** With units 4.4 um apart and the via
pads of the top-plate landings 0.65 um from the plates, Magic found metal3 within 1.34 um of capm and
KLayout's deck bottom plates 1.12 um apart (1.2 um needed).
Fix: units 4.6 um apart; top-plate channels keep their via pads 1.44 um from the plate edges, and
bottom-plate channels keep the far ends of their stubs as far from the next row.

**LVS against `spice/resonator_out.sp`.** Its estimated wire loads (cw_*) are ideal capacitors, which
no layout can match.
Fix: `make layout` writes the LVS schematic without them (build/layout/resonator_out.sp); the drawn
layout carries the real wiring.

**Odd finger count in the buffer redesign.** The pair at nf = 9 each could not be split into drain
columns of two fingers, the pattern used for the other pairs.
Fix: an odd pair has no dummies, A and B each take one single-finger end column, and mirrored pairs of
inner columns are shared out so that both centroids meet (within 0.1 finger).

**Virtual grounds loaded by the shield tracks.** The first extraction put 243 fF between vgc and vss,
most of it from vgc's track lying beside the vss shield in every top-plate channel.
Fix: the tracks are ordered so that each virtual ground lies between branches that switch onto it
(t34, tcc beside vgc; tcc, t43 beside vgl): vgc to vss fell to 85 fF. Its 180 fF to t34 and to tcc
carry only the small differences between vgc, boc and bol.

**Long virtual-ground routes.** With every top-plate bus on the left and the four blocks in a row, vgl
crossed about 180 um of the block channel to the L2 integrator's OTA and buffer.
Fix: the L2 integrator's top-plate buses (vgl, t43, bol) and their switches sit on the right, behind a
vss line that keeps them from the bottom-plate buses, and the blocks are mirrored to face the nearer
buses: vgc and vgl now run 53 and 64 um along the channel.

**Figures that moved from one CI run to the next.** Two `.ci/run` of the same circuit (commits
5086a31 and 4a3cb18, 2026-12-22) read fc_fast at tt as -0.0389% and -0.0356%, bw_fast as -0.497%
and -0.540%, and the other whole-filter figures a few thousandths apart. Their decks were identical
except for the extracted resonator_out, whose 532 parasitic capacitors Magic had written in another
order. ngspice's result moves in its last digits with the order of the elements.
Fix: `layout/ports.py` sorts the parasitic capacitors by their nodes and numbers them again, so that
two extractions give the same netlist (checked on two builds of commit 01c98c5: different flat
netlists from Magic, the same simulated netlist, and filter_fast at tt on each wrote byte-identical samples: fc -0.0365%, bw -0.418%, gain +0.191 dB).

**OTA tails with three times their junction area.** The simulated netlist of commit 6bd384c put
104.69 and 106.72 um2 of n diffusion (764.3 and 778.9 um of perimeter) on the two OTA tails, where
Magic's extraction gives each 36.25 um2 and 264.5 um; vdd carried 1508.6 um2 against 171.1 and vss
279.6 against 56.8, and most other nodes a few percent too little (boc 20.10 against 22.13 um2).
Cause: `ext2spice merge` writes a group of fingers with one finger's areas, and a finger whose source
and drain are one node (the tail and supply dummies) with that node's whole diffusion; layout/ports.py
multiplied both by the finger count, which also dropped the larger end regions of each group.
Fix: layout/ports.py sums the areas and perimeters of each finger's two sides as Magic's extractor
measured them (the .ext file); the side that Magic leaves out of a dummy's line goes to that node's
dummies. `python3 layout/junctions.py` checks every node's totals against the extraction's node
diffusion: on the build of commit 755c8cb, 152 totals, none different. With the corrected junctions,
`signoff sim` at tt (no mismatch) moved filter_fast from fc -0.0365%, bw -0.418%, gain +0.191 dB
(commit 6bd384c) to fc -0.0381%, bw -0.549%, gain +0.192 dB (commit 47463e0, the same extracted
netlist as 755c8cb), and the resonator bench from +0.3019% and Q 29.643 to +0.2999% and Q 29.652.

## Drawn bias and clock generator (`layout/bias.tcl`, `layout/clkgen.tcl`)

**Straps of 1 um fingers on top of each other.** The first bias drawing broke Magic's rules (metal1
spacing, via1 width) on its W = 1 devices, as a first trial of such a device had (metal2 spacing).
Cause: two things. The widths were written as integers, and Tcl's `1 / 2` is 0, so the strap levels,
gate contacts and rings of those rows were drawn for a finger of no width. And a finger under
2 um has no room for two strap levels under the default spread.
Fix: finger widths are written as reals, and the narrow rows take strap levels of their own
(`narrow` in `layout/draw.tcl`: the upper 0.54 um under the gate strap, the lower 0.54 um under
it). A lone short gate contact then still broke metal1's minimum area; it grows outwards to it.

**Non-overlap of 7.6 ns at tt from the first clock generator drawing.** Drawn as one stack with all
its lines beside it, clkgen gave 7.60 and 7.69 ns at tt (extracted, the bench's earlier load of 0.2 pF
a line), against 3.66 ns from the schematic.
Cause: the feedback nets f1 and f2 ran about 80 um beside the other lines and carried 25 fF each,
and the inverters that drive them (L = 2) are weak. Successive stages' lines were also neighbours,
so their coupling counted twice.
Fix: two mirrored half stacks, each NOR gate beside the delay chain that feeds it (5.29 ns at tt with the earlier load);
each chain drawn as one pfet pair over one nfet pair with its middle node in metal1 across the
well's edge, and an empty place between the lines of successive stages. With the real load the
non-overlap went from 7.07 to 6.37 ns at ss_hot (commit 048d6f3), within 2 to 8 ns at every
corner.

**Cells of an earlier run read back into the build.** A rebuild in the same folder loaded the
`clkgen_a.mag` that the earlier run had saved, with its device cells missing, and drew over it
("Can't place a cell on an exact copy of itself", timestamp mismatches).
Cause: Magic's `load` reads a cell of that name from the folder when there is one.
Fix: `make layout-blocks` empties build/blocks first and loads new cells with `-silent`, and `make
layout` draws each resonator in a folder of its own; every Magic log is read against
`layout/magic_warnings.txt` (`layout/magic_log.py`), which fails on an error and on any warning not
listed there with its reason.

**The clock generator's row judged on the schematic.** With the tgate cell listed beside clkgen, with
no layout of its own, signoff judged the row "met on the schematic"; without it, the extracted clkgen
came without the tgate subcircuit and ngspice stopped on "unknown subckt".
Fix: the bench writes each phase's switch gates as one kit device of their whole width and finger
count (the sizes of xschem/tgate.sch), which reads as the 61 tgate instances (3.665 ns at tt on the
schematic either way).

**Fault 2 no longer planted where the row looks.** The start-up fault patched the bias schematic
alone; with the bias drawn, the row simulates the extracted layout, and the patch would have changed
nothing that the row sees.
Fix: the patch ties Mstart's gate to its source in `layout/bias.tcl` too, and the fault builds with
`make netlist layout-blocks`. It is caught: 140 us at ss_cold with the 100 us ramp, 3 of its 8 runs
outside the row.

**Noise bench stopped on the drawn bias.** `truldi.noise` looked for the thermal noise of
`xbias.xr1`, and stopped with "the bias's .noise shows no thermal part of res_high_po R1".
Cause: the extraction names R1 by its place (x8) and adds the two dummies (vss to vss).
Fix: the share is taken over every res_high_po in the bias; the dummies add nothing. It reads
3.41% at tt (doc/noise.md gives 2.9 to 4.1% over the corners, from the schematic).

## Drawn resonators (`layout/resonators.tcl`)

**Couplings between the top plates and the bottom plates (design review R22).** The first drawn
resonator_out had 41 fF from its top plates and virtual grounds to its bottom plates and outputs,
which moved its pole by -0.165% (tt, extracted). 22 fF came from the L2 integrator's top-plate
tracks (vgl, t43) passing under the bottom-plate buses on the right. The rest lay inside the array:
Magic reads fringe capacitance up to 8 um from an edge, so every top plate saw the neighbouring
units' bottom plates 1.6 um away, the bottom-plate tracks of the next channel and the metal3 via pads
of the top-plate tracks across its own channel.
Fix: every top plate and virtual ground leaves the array on the left and every bottom plate and
output on the right, and the blocks' channel puts the virtual grounds and the outputs on tracks
whose spans do not meet, behind vss tracks; the one crossing left (resonator_out's vgl over the v2
track) climbs to metal4 over a metal3 vss plate. With the sides alone 30 fF remained. A metal4 vss
grid around every top plate (lines between the columns, lines along both edges of each bottom-plate
channel) and metal3 vss lines on the vss tracks at the edges of each top-plate channel brought the
total to 0.37 fF (resonator_out) and 0.44 fF (resonator_in); each of the three alone left 18 to
23 fF. The pole against the design module's moved from -0.170% to -0.011% at tt.

**Shield grid loading the virtual grounds.** The first grid (metal4 lines 0.8 um wide between the
columns and a metal4 plate over every bottom-plate channel) added about 100 fF to each virtual
ground and 160 fF to each output, and resonator_out's pole at ss_cold read -0.098% against the
design's (limit 0.1%). A plate wider than 3 um also needs 0.4 um to the top plates (met4.5b), which
its first draft missed by 5 nm.
Fix: lines of 0.3 um between the columns and of 0.4 um along the channel edges shield as well
(0.37 fF in both cases) with 86 fF on each virtual ground and 70 fF on each output. ss_cold then read
-0.089%. The pole still moves by -0.08% from tt to ss_cold, and the cause was not found. The same
step from tt to ss_cold (resonator bench, 400 clocks) is -0.005% in the first layout, -0.029% in
that layout with its 44 couplings moved to ground, -0.053% with the sides repaired and no shield
(30 fF of couplings) and -0.078% as built: it grows as the couplings go and the shields load the
top plates, though the wider grid's extra load moved it by only 0.003%. The margin at ss_cold is
0.011%.

**bcc beside both outputs (design review R26).** bcc ran between v2 and l2o in every bottom-plate
channel, 186 fF to each.
Fix: bcc is the first track of each bottom-plate channel, beside vss, and the nearest bus on the
right: 24 fF to v2 and 26 fF to l2o remain, from Cc's units beside Ck3's and Ck4's in the array.

**Second GDS of one Magic session.** With both resonators drawn and written in one Magic run, the
second GDS lacked the rpm layer (86/20) of the buffer's res_high_po, and LVS read the resistor as
res_generic_po.
Fix: `make layout` draws each resonator in its own Magic run (CELL set to its name).

**Fault 1 on a full array.** resonator_in's first array, 18 x 42, held its 756 units exactly, so
the doubled coupling capacitor of fault 1 (c13 12 units) could not be placed.
Fix: 18 x 43, with 18 spare units inside the dummy ring.

## Drawn top level (`layout/truldi.tcl`)

**Two kit cells of one name.** bias and clkgen each write the kit's device cells under names that
the kit's generator draws, and `sky130_fd_pr__nfet_01v8_2JUWXM` is a different transistor in each
file. Read one after the other into one Magic session, the second would have taken the first's
cell. Fix: the script renames every subcell of bias and clkgen after its block before the next
file is read. The two resonators' shared cells (ota, buffer, tgate, unit and their kit cells) are
the same in both files, checked shape by shape, so the second copy is not read (`gds noduplicates`).

**Tracks too close to resonator_out's capacitors.** The first drawing put the channel's vss plane
1.27 um under the MIM capacitors at resonator_out's foot and clkgen 1.27 um beside one of them;
both decks want 1.34 um (capm.11, capm.2b_a), eight places in all. It also had metal4 turns whose
corners were 0.2 um wide (m4.1, sixteen places), metal3 via pads of neighbouring phase lines 0.28 um
apart diagonally at resonator_out's phase pins (m3.2), and a via pad on the vss line 0.35 um from
the wide plane (m3.3cd). Fix: resonator_out 0.4 um higher and clkgen 0.4 um further right, each
turn's lines run on by half their width, 0.5 um pads at the phase pins and the vss line carried
past its pad. Both decks then pass.

**Probes that the flat core does not have.** The filter benches start the integrators with
`.ic v(xdut.xrin.vgl)` and the like. On the flat extraction of the top, signoff writes these as
`xdut.xrin_vgl`, while Magic names the node `xrin.vgl`, so ngspice stopped on an `.ic` of a node
that did not exist. Fix: `make layout-top` writes the blocks' inner nodes as `xrin_vgl`, and the
agreement bench, which composes its own deck, writes its probes the same way when the netlist
holds truldi (`truldi.modelbench.flat_probes`).

## Real-number model (`model/`, `truldi/model.py`, `truldi/modelbench.py`)

**Fault 1 cannot be drawn.** With c31 doubled to 6 units, `make layout` stops with "capacitor counts
do not fit a point-symmetric array". The placement gives the centre unit to the first odd count and
pairs the others, and the doubled counts leave two odd ones (c34 with 59, c33 with 3), so one is left
without a partner. Fix (commit 377d1df, `layout/resonator_out.tcl`): the centre goes to an odd count
only when the number of odd counts is odd, and otherwise they are all paired. The product's own
counts draw as before (the same extracted capacitors, compared line by line apart from the
numbering), and the fault draws. Its model bench read 23.43 dB at tt on a copy.

**Impulse response that never died away.** The first model bench stopped at "the impulse response
has not died away" (3e-3 of its peak after 4096 clocks). The buffers' offset is a constant input, so
the response carried a DC output. Fix: the response run has no offsets, and the sine run keeps them.

**The prefilter's model read 1.2 to 3 dB less alias rejection than the transistors.** With the
drawn sections at the corner's measured parts and the follower as one pole at its measured unity-gain
frequency, the model read -1.95 / -2.21 dB at tt and down to -3.00 dB at ss_hot against aaf_alias
(run D of doc/model.md, fast / slow), and an output resistance took it only to -2.31 dB.
Cause: the real follower has less phase lag than one pole, since the Miller compensation's resistor
puts a zero near 50 MHz, and its output impedance lets part of C1's current through to the output.
Fix: the amplifier as an op-amp of gain wt / s + a0 and output impedance rout + 1 / (s cout), all four
from the follower's gain and output impedance at fclk - fc in the same run: -0.34 to -0.67 dB.

**Curve solver that wandered.** On the OTA's DC curve, Newton's method landed exactly on the root
(residual 0), and the bracket test then sent it to the middle of its bracket. A sine run took 22 s,
with about ten steps a solve. Fix: the step is tested before the bracket. Now a run takes 2.5 s and
the output moves by under 1e-12 V.

## Output window (`truldi/window.py`)

**A window that read the clock's kicks as the signal.** The first version judged the output against
0.1% of the pulse response's 9 mV peak, about 9 uV, and took the departure over the whole of
phase 2. It read a phase-1 settling time equal to the whole phase at ss_hot and a 40% departure in
phase 2. Both came from the kicks of a few millivolts that each clock edge puts on the output for
about a nanosecond, not from the filter's settling.
Fix: the settling is judged at 1% of the peak, the departure in phase 2 is taken from 5 ns after
p2 rises until p2 falls, and the kicks are given on their own in millivolts (spike_mv).


## Design constants from the drawn core (`truldi/extracted.py`, `truldi/parasitics.py`)

**Cc searched on a virtual-ground parasitic half the drawn one.** The design module took each
virtual ground's parasitic as 0.12 Ck (an estimate from before the layout), and Cc (248 and 194
units) was searched on it. The drawn resonators put 0.22 to 0.28 Ck there, counting the OTA's gate
(168 fF at tt); on those figures the charge model read f0 -0.144% and -0.129% at A = 200 with the
old Cc, against the 0.1% that the compensation is designed to hold from A = 200.
Fix: `truldi.extracted` reads each virtual ground's, output's and bottom plate's wiring from both
extractions into `truldi/parasitics.py`; the design module, ota_loop's loads and the Cc search take
them, and Cc became 266 and 207 units (A = 200: f0 -0.085% and -0.074%). Both arrays were redrawn
and the table read again until the search returned the drawn counts. `make parasitics-check` fails
when the table drifts from the build by more than 5%.

**An odd Cc on an even array.** One pass of that search returned 267 units for resonator_in, and
`make layout` stopped with "capacitor counts do not fit a point-symmetric array": with three odd
counts (173, 77, 267) the centre unit must take one, and an array of 18 rows has no centre unit.
Fix: resonator_in's array became 19 x 41, which has a centre; with it drawn the search returned 266.

**A table emptied by its own generator.** `python3 -m truldi.extracted ... > truldi/parasitics.py`
stopped with "module 'truldi.parasitics' has no attribute 'VG_FF'": the shell empties the file
before the generator, which imports it through the design module, has read it.
Fix: the generator writes with `--out` after it has read everything.

**The OTA's settling budget with the drawn loads.** With the extracted loads, eq. 19c of the
reference (0.1% settling in the usable phase) asks 38.0 MHz of the C1 OTA in its hold phase and
31.4 MHz in ota_loop's slowest case (C2 in its hold phase, 21.2 pF of settling load against
16.7 pF with the estimates). The OTA gives 31.5 MHz there at tt and 26.2 MHz at ss_hot (ota_loop,
commit a6d25fb). The filter rows still hold at every corner (filter_fast at ss_cold: gain +0.57 dB
against the 1 dB limit, the largest of the corners), so the budget is a design margin, not a row; it
stands in `signoff/pending` until the OTA is resized, which would redraw both resonators.

## Anti-aliasing prefilter (`spice/aaf.sp`, `xschem/aaf_amp.sch`)

**A Butterworth response at 1.9 fc left no room in the gain budget.** With the kit's res_high_po
and 3 x 3 um MIM units, RC is 1.37 of nominal at ss_hot and 0.71 at ff_cold (`signoff sim` of one
resistor and one unit), and the ideal fourth-order Butterworth response at 1.9 fc moved its gain at
fc by -0.28 dB from tt to ss_hot against +-0.3 dB.
Cause: the unit's edge moves its capacitance by +18% and -16%; the plan's 0.76 to 1.32 took the
MIM's area figure alone.
Fix: a Chebyshev response with 0.02 dB of ripple to 1.45 fc, flat within its ripple over the
spread (ideal: 0.02 dB of spread, the image 45.8 dB down at ff_cold).

**The follower latched at a rail.** The first amplifier, wired as a follower, found its operating
point with the output at 0 V or at vdd.
Cause: the inputs were swapped, the diode side of the mirror on the non-inverting input.
Fix: the non-inverting input on the pair's device at the first stage's output (M2).

**The sections came out far from the design.** With C1 cut by a one-pole estimate of the
follower's term (s^2 R1 C1 / wT), section a came out at 832 kHz with Q 1.62 against 894 kHz and
1.82 (aaf_response's AC run at tt).
Cause: the resistors' own capacitance and the wire loads on the amplifier's input and the middle
node, and an amplifier whose excess phase lowers Q rather than raising it as the one-pole estimate
does.
Fix: R and C1 of each section set from the transistor prefilter's AC response at tt, section by
section (R for f0, C1 for Q), in three passes.

**The pole order of the design module was swapped.** `aaf_response` read section a 26.5% above the
design's f0 with the right Q.
Cause: `chebyshev_sections` gave the name a to the pole pair of lower Q.
Fix: a takes the pole pair nearest the axis; tests/test_aaf.py checks both sections' f0 and Q.

**The gain at ss_cold read 0.05 dB high.** aaf_alias with a 35-clock tone at fc gave +0.131 dB at
ss_cold against +0.078 dB from the same fit on a 50-clock run.
Cause: at ss_cold the poles sit 25% lower and decay more slowly; the tone had not settled in the
fitted samples.
Fix: the tone at fc runs 45 clocks and each image 24; the fits then lie within 0.005 dB and 0.1 dB
of the longer runs' (doc/aaf.md).

**The tone's amplitude at `in` read 0.01 to 0.016 dB low at the images.** The post script fitted
v(in) after linear interpolation onto a uniform grid, which loses amplitude between the
simulator's points (40 a period of the tone).
Fix: the fit takes the simulator's own points, each weighted by the time it stands for.

## Drawn prefilter (`layout/aaf.tcl`)

**Gate contacts that Magic could not cut.** The first build wrote its GDS with "CIF error ... layer
VIA1: no room for contacts in area" in the tgate, the switches and the inverter, and their gate
contacts were missing from the GDS.
Cause: the finger widths of the script's table were integers, and Tcl's `$fw / 2` divides integers
to an integer, so the drawing procedures put the straps and gate vias half a micron off and two
vias overlapped.
Fix: the table gives every finger width as a float (4.0, not 4).

**The hold capacitor left floating.** LVS found three groups of units on floating top plates and
ins one capacitor short.
Cause: the hold capacitor's tracks end on the output bus on the right, but the bus ran only up to
the last row whose bottom plates it takes, below the hold rows.
Fix: a bus runs up to every track that ends on it.

**Wide metal3 beside the next array.** Magic's DRC found met3.3d and met3.2 between the strips of
section a's array and section b's top-plate buses, and between section b's strips and the ins riser.
Cause: a row's strip is 3.4 um wide, so the kit asks 0.8 um from it to unrelated metal3, not 0.3.
Fix: section b's array starts 1 um further right, and the ins riser keeps 1 um from the strips.

**C1's copy coupled to C1.** aaf_alias on the first drawing read the gain at fc at tt +0.155 dB in
the fast mode (the schematic -0.032 dB), and its spread from that reached +0.150 dB at ss_cold; from
the schematic's value it would have read +0.337 dB there, against +-0.3 dB. The extraction put
457 fF between mid and s1 in section a and 110 fF in section b.
Cause: the arrays set C1 and its copy in a checkerboard, each row's units reaching a track above and
one below it, so that every channel carried a track of mid beside one of s1. In the fast mode s1
floats on its open tgate, so that coupling, in series with the copy, adds to C1 (6% in section a)
and raises the section's Q.
Fix: one capacitor a row, each row's plates on the track under it, C1's rows next to the middle and
the copy's beyond them on both sides (both keep the middle as their centroid): 24 fF and 22 fF. The
gain at fc at tt then reads -0.062 dB fast and +0.007 dB slow (doc/aaf.md, "Layout").

**The images at 2 fclk -+ fc read at the transient's own error.** At ss_hot fast aaf_alias read
2 fclk - fc 68.6 dB down, where an AC run of the same circuit with phase 1 held read 81.9 dB, and that
image set the bench's worst figure at ss_cold and ss_hot (run C).
Cause: the step, a 40th of the tone's period (2.8 ns at 8.835 MHz, 5 ns in the slow mode), left an
error in the large image signal of section a's nodes that the clock's small steps near each edge
modulate, so part of it aliases onto fc inside the prefilter and passes it. It fell with the square of
the step (-79.9 dB at 1 ns, -81.5 dB at 0.57 ns) and did not move with reltol, trtol, gear or a damped
trapezoid.
Fix: the images at 2 fclk -+ fc take a 120th of their period, which puts them within 1.5 dB of the AC
run and the worst image, fclk - fc at every corner, within 0.2 dB (6800 more time points a run).

**A measuring follower in the bench moved the transistors' figures.** With an aaf_amp follower beside
the prefilter for the model's parts, biased from the bench's vbn and referred to its agnd, aaf_alias
read fclk + fc at ss_cold 62.5 dB down against 78.1 dB, and the run took about 3000 more time points.
Its supply and bias held at 0 during the transients instead slowed the run four to ten times.
Cause: the follower followed the ripple on vbn and agnd, and its nodes' truncation error set the
transient's steps, which moved the images' own error (above). The unpowered follower was not
analysed further.
Fix: every source of the measurement is an ideal DC source, the follower biased at a fixed 0.7 V
during the transients, so that nothing there moves; before it measures, the deck sets that bias to
its own vbn from an operating point. The transients at fc and fclk -+ fc then take the time steps
of the bench without it, within 20 points a tone.

**The model's alias agreement lost on the drawn prefilter.** On the schematic prefilter the model
read the alias rejection within 0.34 to 0.67 dB of the transistors; on the drawn prefilter, which
every aaf_alias run simulates once the block has a layout, it reads 0.6 to 6.1 dB under them
(`signoff/aaf.toml` in make test on commit ff4c823).
Cause: the model's wiring is the estimate that spice/aaf.sp carried before the block was drawn
(20 fF on each middle node, none of it in the model), while the extraction puts 0.25 to 0.55 pF on
the middle nodes and 1.25 pF on section a's output, partly as coupling between the section's nets.
Fix: partly made. The drawn wiring is now a table checked against the build (benches/aaf_wires.inc,
truldi/aafwires.py), which aaf_loop and the model take, the model with a capacitance matrix on each
section's middle node, amplifier input and output. It now reads -3.6 to +1.1 dB from the
transistors (attempt 4 of doc/model.md), within 1 dB at ff_cold; the rest lies in femtofarad
couplings between the resistors' inner nets and into the amplifiers, which lumped sections don't
hold. The row `aaf_model_agreement` stands in `signoff/pending`.

**aaf_alias reads a 75 dB image about 0.7 dB high at ss_cold.** The bench's worst image at ss_cold in
the fast mode read 75.81 dB, against 75.07 dB from an AC run of the same extraction with the sampled
capacitor held on ins, and 75.12 dB from the same bench with trtol 7 (doc/aaf.md, "Attempts at the CPU
budget, and the bench's own accuracy").
Cause: trtol 20, taken to cut the bench's time points by a third after it was checked at tt, where
the image is 64 dB down and the figure moved by under 0.03 dB. At 75 dB down the image at ins is
about 18 uV, and the truncation error of the coarser steps reaches it.
Fix: not made: trtol 7 costs about 20% more a run, and the CPU share is already over its budget
(`signoff/pending`, aaf_cpu_share). The rows' least margins lie at ff_cold, where the worst image
moved by 0.01 dB or less between the tolerances tried, and at tt, where the bench is within 0.01 dB of
the AC run; the error is stated beside the model's agreement row, which it bears on at ss_cold.

**The clock's duty cycle has little room above 50%.** filter_fast at ss_cold with the clock high
for 55% of its period read the centre gain +1.04 dB, over the +-1 dB row (doc/system.md).
Cause: phase 2 shortens, and the L integrators, which transfer in it, settle less; at ss_cold the
gain already reads +0.55 dB at 50%, the row nearest its limit.
Fix: none in the design; the datasheet limits the duty cycle to 35% to 52.5%. The OTA's settling
margin (`signoff/pending`, ota_settling_budget) is the same shortfall seen from the bias side.
