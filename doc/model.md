# The real-number model

The model in `model/` is the filter's charge equations written out in SystemVerilog, one clock at a
time, with real numbers. It runs in Icarus (`iverilog -g2012`). It holds what the transistor filter
has and the ideal z-domain design leaves out: each OTA's finite gain and its large-signal curve, the
settling error of each phase (reference "Monolithic IF filter in SC technique", section 3.1,
eq. 19c), the compensation buffers' gain and offset, and the parasitic capacitance on each virtual
ground. The `model` bench uses it for the rejection row and the THD stretch row, since a 400-clock
transistor run cannot give the skirts or a clean spectrum, and the `agreement` bench holds it
against the transistor filter's centre frequency.

Ahead of the switched-capacitor part sits the anti-aliasing prefilter of the architecture (two
unity-gain Sallen-Key sections, `truldi.aaf`), a continuous-time section stepped within each clock.
The top module has the transistor filter's pins, so that a system designer can drop it into a
testbench, and the `aaf` bench reads the model's alias rejection from it.

| file | block |
|---|---|
| `model/ota.sv` | OTA: the input it needs for an output, linear (`out / A`) or from its DC curve |
| `model/integrator.sv` | one integrator: Ck, its virtual-ground node, its OTA, settled once a phase |
| `model/resonator.sv` | one resonator: L and C integrators, a buffer on each virtual ground, Cc |
| `model/leapfrog.sv` | the switched-capacitor filter: resonator_in and resonator_out, coupled through i1 and v2 |
| `model/aaf.sv` | the prefilter: two Sallen-Key sections, stepped in continuous time |
| `model/truldi.sv` | the top: pins, prefilter, switched-capacitor filter, parameter file |
| `model/truldi_tb.sv` | testbench: parameters from a file; impulse or sine into the input branch, v2 out per clock; or tones at the pins, ins and out per clock |
| `model/integrator_tb.sv` | testbench of one integrator's phase (settling and curve tests) |
| `examples/truldi_tone.sv` | a system testbench: a tone at the pins, the gain at out |

## Ports

| port | type | description |
|---|---|---|
| in | `input real` | source voltage less agnd, behind the source's resistance (1 kOhm, `aaf_r_source`) |
| out | `output real` | v2 less agnd at the end of the last phase 1, changing at each falling edge of clk |
| clk | `input logic` | the filter's clock; high is phase 1 |
| range | `input logic` | high for the slow mode: the prefilter's capacitors doubled |

| parameter | description |
|---|---|
| PARAMS | file of `name value` lines, read at time 0 (`python3 -m truldi.model params FILE [--slow]` writes the ideal design's) |
| CURVE | optional file of `out vd` lines, the OTA's DC curve, used by every OTA |

At each falling edge of clk, which ends phase 1, the model takes the prefilter's output as the input
branch's sample, runs one clock of the switched-capacitor filter and sets out to v2. This is the
order of the transistor filter, whose input capacitor samples at the end of phase 1 and whose
output is valid in the last third of phase 1. The model starts at rest at the first falling edge of
clk, and ignores in before it. A `range` that is neither 0 nor 1 at a clock edge stops the run. The
switched-capacitor part has the same capacitor ratios in both modes. Its OTA figures and phase time
are those of the mode its parameter file was written for, so a run in the slow mode takes a file
written with `--slow` (or from a slow-mode bench). A `pd` pin will join the list once the
power-down is built.

```systemverilog
truldi #(.PARAMS("build/truldi_fast.par")) filter(.in(in), .out(out), .clk(clk), .range(range));
```

Icarus 13.0 takes `real` ports directly with `-g2012` (`input real`, `output real`), so no
`$realtobits` or `wire real` is needed. It cannot pass a `string`-typed parameter on to an
instance ("Unable to bind variable"), so PARAMS and CURVE are untyped parameters holding a string.
The example testbench is built with the model's sources and run with `vvp` (the commands are in its
first lines). Its tone changes every nanosecond. The model reads `in` at 128 points a clock, so a
driver should change it at least that often.

## How it works

Every voltage is taken relative to agnd. When a phase's switches close, some capacitor plates join
an integrator's virtual ground and bring their charge with them. Every other plate sits on a known
voltage (agnd, a source, a buffer output), so the node's charge reads

    c_node * vg - c_feedback * out = q

where `c_node` is everything on the node, `c_feedback` is Ck plus a bilinear termination whose
bottom plate sits on the output, and `q` is the charge brought in less the share held by plates on
known voltages. The OTA closes the equation with `vg = -vd(out)`. Here `vd = out / A` in the linear
model, or the OTA's simulated DC curve in the large-signal one (Newton's method on the tabulated
curve). This gives the settled output. The OTA covers all but `eps` of its way there from the last
phase's output, with

    eps = exp(-2 pi B t_usable / (1 + k)),   1 + k = c_loop / c_feedback,   t_usable = T/2 - 10 ns

where `B` is the OTA's unity-gain frequency with that integrator's load in that phase, and `c_loop`
is everything switched onto the node. Both follow `truldi.design.required_bandwidth` and
`truldi.loads`. The virtual ground then follows from the charge, which holds at every instant. The
hold phase is settled the same way, so an integrator left short of its value keeps moving while it
holds.

One clock, as wired in `spice/resonator_*.sp`:

1. Phase 1. C1 and C2 transfer. Their input capacitors' top plates leave the C buffer and join the
   virtual ground. The non-inverting bottom plates go to agnd, and the load termination's bottom
   plate goes to v2. L1 and L2 hold. Cc samples the L buffer with its bottom plate on agnd. The
   output v2 is read here.
2. Phase 2, first. C1 and C2 hold, and Cc's top plate joins the C virtual ground while its bottom
   plate goes to the C buffer. The buffer follows vg, so `(1 - g) Cc` loads the node's charge. The
   settling loop is taken to see the whole of Cc, as in the OTA budget.
3. Phase 2, then. L1 and L2 transfer, with their inverting bottom plates on the C outputs as they
   now are. L1 also takes v2 (coupling), its own output (source termination) and the filter input
   sampled in phase 1.

Each buffer output is `g vg + vos`, settled completely.

Two runs give the figures:
- **Response.** A unit input sample at clock 0, linear OTAs, no offsets. The model is then linear and
  time-invariant, so the DFT of its 4096-clock impulse response is its response at any frequency. The
  band sweep (`truldi.model.figures`) uses the definitions of `truldi.figures` on the same band as
  `truldi.design.filter_figures`. The run fails if the last eighth of the response has not decayed
  below 1e-9 of its peak.
- **Distortion.** A sine at clock/10, 200 mV amplitude at the output (the input is set from the
  linear response), every OTA on its DC curve. After 2000 clocks, 1000 clocks (100 periods) are
  analysed. At ten samples a period every harmonic folds onto the bins of harmonics 2 to 5, so THD is
  the power in those bins over the fundamental's. Power anywhere else over 1e-6 of the fundamental's
  fails the run (not settled or not coherent).

## The prefilter

Each section is a unity-gain Sallen-Key lowpass (`truldi.aaf`): R1 from the input to a middle node,
R2 from there to the amplifier's input, C1 from the middle node to the section's output and C2 from
the amplifier's input to agnd. The model's states are the voltage v1 across C1 (middle node less
output), y across C2 and the output o. With the middle node x = v1 + o,

    i1 = (u - x) / R1,   i2 = (x - y) / R2
    C1 dv1/dt = i1 - i2,   C2 dy/dt = i2,   do/dt = wt (y - o)

where u is the source voltage for section a and a's output for section b. Section a's R1 takes the
source's 1 kOhm (`truldi.aaf.R_SOURCE`) in series. Every resistor is its nominal value times the
corner's r_scale, every capacitor its nominal value times c_scale, and twice that with `range` high.
The nominal values are those of `truldi.aaf` (`truldi.model.prefilter_values`). The equations give

    H(s) = K / (1 + s (R1 + R2) C2 + s R1 C1 (1 - K) + s^2 R1 R2 C1 C2),   K = 1 / (1 + s / wt)

per section (`truldi.alias.prefilter_response`), which is `truldi.aaf.response` when wt is infinite.

The amplifier is a follower with one pole at its unity-gain frequency wt. This matters at the
images. With followers of 20 MHz the nominal rejection is 56.17 dB against 54.12 dB with ideal
ones, and the gain at fc rises by 0.335 dB, because the follower's phase lag raises each section's
Q. Until the prefilter's amplifier has a block run of its own, the model takes 20 MHz in the fast
mode (the middle of the 10 to 40 MHz closed-loop bandwidth that the noise budget allows) and 10 MHz
in the slow mode, where its bias current halves (`truldi.model.AMP_FT_FAST_HZ`, `AMP_FT_SLOW_HZ`).
An output resistance is left out. A scratch nodal analysis of the two sections (not kept in the
project), with 20 MHz followers and 1 pF at ins, moved the rejection by 0.3 dB with a 1 kOhm output
resistance and by 0.7 dB with 3 kOhm.

The state is carried by a fourth-order Runge-Kutta step, 64 steps a clock (`aaf_steps`). The step
reads in at its start, middle and end, so the model reads in at 128 points a clock, on a grid timed
from the falling edge and the last clock's period. At each falling edge it steps from the last one
to now, taking in between its samples linearly (the grid's points exactly, when the clock has kept
its period) and held after the last one. Samples are read after every other change at their
instant (`#0`), so a driver that changes in at the same instant is seen. The first clock after the model
starts knows no period yet, so it takes in linearly between its two edges. A follower whose pole
would make the step unstable (wt h over 2.5) stops the run.

The step is converged. Halving it to 32 a clock moves fc and the worst image by under 2e-4 dB and
the 9.765 MHz image, 13 steps a period at 64, by 0.0035 dB with 20 MHz followers
(`test_halving_the_step`). A run at 128 steps, kept out of the tests for its time, moved the
rejection by 1e-5 dB.

The corner's scales come from one ngspice run through `$SIGNOFF_HEADER` (`benches/aaf_scales.sp`,
written by `truldi.alias.corner_scales`). It simulates a res_high_po strip at DC and a cap_mim_m3_1
unit at 1 MHz, and takes each against its nominal value, aaf.R_OHM and design.UNIT_FF. `truldi.aaf`
gives no drawn sizes yet, so the run takes every capacitor as an array of the resonators' 3 x 3 um
unit and every resistor as one strip of 1.41 um whose length gives aaf.R_OHM at 325 Ohm/sq. At tt
that strip reads 0.2% above its nominal value, mostly from its head resistance. The scales depend on
the drawn sizes, the capacitor's most. By the kit's model at ff_cold, the MIM's edge bias puts a 3 x
3 um unit 16.3% below nominal and a 20 x 20 um plate 11.8%. When `truldi.aaf` gives its drawn sizes
and values, the scale run and `prefilter_values` take them.

## What it reads

| parameter | source |
|---|---|
| Capacitor units of each array | `truldi.capread` reads resonator_out from `$SIGNOFF_NETLIST` (the extracted layout, once the cell is listed) and resonator_in from `spice/resonator_in.sp`. Each array is named by its switches, and its wiring must match the design's signs. |
| Capacitor value | units times the unit capacitance simulated at the corner, plus the extracted fringe between the array's two plate nets |
| Virtual-ground parasitic | extracted (or estimated) wiring from each virtual ground to anything other than its own output, its own resting top plates and its own buffer, plus the OTA's and the buffer's input capacitance at 1 MHz |
| OTA gain A | AC run, `-v(out)/v(inn)` at 100 Hz with the loop closed at DC (`benches/model_blocks.sp`) |
| OTA bandwidth B | the same run's unity-gain frequency, one case per integrator and phase, each with its own loads from `truldi.loads` |
| OTA DC curve | DC sweep of a copy whose inn sits a swept voltage below its output, out from about -0.8 to +0.8 V around agnd. Its slope at the operating point must agree with the AC gain within 15%. |
| Buffer gain, offset, input capacitance | AC and operating point of one buffer with resonator_in's phase-1 load |

Every block runs at the corner from `$SIGNOFF_HEADER`, with the bias cell in fast mode (range 0)
and signoff's start-up file. A figure that is missing, repeated or out of a plausible range stops
the bench.

In the extracted resonator_out each virtual ground carries about 340 to 360 fF of wiring. Most of
it runs to Cc's top plate and to the other virtual ground, which sit within a fraction of a
millivolt of it. The model takes all of it to agnd. Couplings of a few fF from a virtual ground to
another integrator's output (2.9 fF from vgl to v2, 2 fF from vgc to l2o) are taken to agnd too.
Each is about 0.1% of the branch it parallels.

## Known answers

| test | what it shows |
|---|---|
| `test_ideal_response_is_the_design_response` | A = 1e9, settling complete, linear: the model's response equals `truldi.design.response` within 1e-4 dB over the band (0.01 dB required) |
| `test_ideal_figures_are_the_design_figures` | centre, bandwidth, gain and both sides' rejection equal `filter_figures` (32.06 dB) |
| `test_finite_gain_compensated_as_charge_model` | A = 100 and 300 with the parasitic CPAR: equal to `build_net` within 1e-6 dB |
| `test_finite_gain_uncompensated_moves_the_centre` | uncompensated at A = 100, the centre moves -1.42% as `build_net(comp=False)` says; compensated, -0.18% |
| `test_one_gain_reaches_its_own_integrator` | A = 50 on C2 alone matches `build_net` with that gain on C2, not on C1 |
| `test_buffer_gain_as_charge_model` | buffer gain 0.99 matches `build_net(buf_gain=0.99)` |
| `test_settling_error_known_answer` | one integrator: `out = settled (1 - eps)` with each phase's own B |
| `test_curve_solution_known_answer` | the curve's solution satisfies the charge equation on the table |
| `test_bent_curve_distorts` | a cubic curve gives a third harmonic and no second, and a square term gives the second |

| `test_nominal_rejection_is_the_design_figure` | a Butterworth design at 883.5 kHz (the tests' own values, so that the answers stand whatever the prefilter's design), ideal followers, nominal R and C, both modes: 54.12 dB, the design module's figure within 0.001 dB, every tone within 0.001 dB of `truldi.aaf.response` with those values |
| `test_ff_cold_rejection` | R and C at 0.877: 45.03 dB |
| `test_each_scale_reaches_its_own_elements` | r_scale 0.8 and c_scale 0.8 each alone, which differ by 0.04 dB at 4.185 MHz since the source is not scaled |
| `test_range_doubles_the_capacitors` | range high at the fast clock follows the response with every capacitor doubled |
| `test_amplifier_pole_known_answer` | followers of 20 MHz: 56.17 dB, +0.335 dB at fc, each tone within 0.002 dB of `prefilter_response` |
| `test_out_is_the_switched_capacitor_part_on_ins` | through the pins, out is the impulse response applied to ins one clock late, to 1e-9 |
| `test_halving_the_step` | 32 steps against 64: fc and the worst image within 2e-4 dB, 9.765 MHz within 0.005 dB |
| `test_many_tones_at_once_give_each_tone_alone` | superposition in a sweep run, within 1e-4 dB |
| `test_example_testbench` | the example reads the prefilter's gain times the switched-capacitor part's at 465 kHz within 0.02 dB (0.415 dB) |

`tests/test_alias.py` also holds the readers (the scale run's printout, the transistors' figure,
the sweep file, the plot's marks) and inputs that must fail: prefilter parameters out of range or
not whole, a garbled or empty tone file, a floating `range`, and a step too long for the follower.
`tests/test_model_measure.py`, `test_model_capread.py`, `test_model_blocks.py` and
`test_model_bench.py` test the measurements: the figures from an impulse response against
`truldi.figures` for bands moved either way, THD of known tones, capacitor reading of the flat form
against the hand-written one, the block printout with its case numbering, and inputs that must fail.

## Figures

All the figures below come from the model, with resonator_out extracted and the other blocks as
schematics, in fast mode. They were run on a copy of commit 24b8a00 (`git archive`, then `make
netlist` and `make layout`, in `build/h_model/tree`). The `model` bench ran with
`signoff sim signoff/truldi.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/run_model`.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| rejection_db (row: at least 28) | 32.80 | 32.79 | 32.80 | 32.80 |
| lower side / upper side (dB) | 36.87 / 32.80 | 36.87 / 32.79 | 36.87 / 32.80 | 36.87 / 32.80 |
| thd_dbc (stretch: at most -50) | -96.1 | -101.8 | -75.8 | -103.6 |
| fc_err_pct | -0.0092 | -0.0072 | -0.0095 | -0.0103 |
| bw_err_pct | 0.656 | 0.673 | 0.649 | 0.648 |
| gain_db | 0.084 | 0.083 | 0.082 | 0.086 |
| OTA gain A at agnd | 3000 | 3246 | 2249 | 3443 |
| B of C2 holding, the slowest case (MHz) | 38.2 | 32.7 | 32.2 | 44.6 |
| unit capacitance (fF) | 19.85 | 23.48 | 23.48 | 16.61 |

The rejection hardly moves over the corners. The OTA gain stays above 2000 and the compensation
takes out most of what is left. The settling errors (eps under 1e-3 in the slowest case) move the
centre by less than 0.003%. The ideal design gives 32.77 dB. THD is lowest at ss_hot, where the OTA's
gain falls most with the swing. It comes from the OTA's DC curve alone. Switches, capacitor voltage
coefficients and slewing are not in the model, so it is a bound from the amplifiers, not a
prediction of the transistor filter's distortion.

The `agreement` bench ran on the same copy with `--corner ss_cold,ss_hot -j 2 --out build/run` and
`--corner tt,ff_cold -j 2 --out build/run_tf`. Each transistor run took about 25 minutes. The
transistor figures come from filter_fast's fit in that run.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| fc_diff_pct (row: -0.5 to 0.5) | +0.028 | +0.055 | +0.039 | +0.023 |
| model centre (Hz) | 464957.3 | 464966.7 | 464956.0 | 464952.1 |
| transistor centre (Hz) | 464826.2 | 464710.1 | 464776.8 | 464845.6 |
| transistor fc_err_pct / bw_err_pct / gain_db | -0.037 / -0.59 / +0.20 | -0.062 / -0.89 / +0.28 | -0.048 / -0.57 / +0.22 | -0.033 / -0.30 / +0.21 |

Run E of the datasheet (`.ci/run` on commit 761758c, whose filter benches use KLU and a 5 ns step)
read the same rejection and THD, and fc_diff_pct +0.027, +0.053, +0.037 and +0.026% (tt, ss_cold,
ss_hot, ff_cold).

The model's bandwidth error (+0.65%) is about 1 to 1.6% above the transistors'. That difference is
not judged, and its cause lies outside the charge model (design review R15). Its gain is about 0.13
dB below theirs.

Planted fault 1 (`tests/faults/couplings_doubled.patch`, design review R9) on a copy at tt: the model
reads rejection_db 23.43 (lower side 27.64, upper side 23.43 dB), so the row fails as it must. That
copy also carried the change to the layout script's placement that lets the fault draw, which is in
the product since commit 377d1df (see `doc/failures.md`, "Real-number model").

## Alias rejection

The alias rejection is the gain at fc over the gain at the worst image k fclk -+ fc (k = 1, 2),
taken at ins, the input branch's sample at the end of phase 1, as the architecture defines it for the
transistors. Each tone runs alone for 104 clocks. The gain is a least-squares fit of a sine at the
tone's frequency over the last 40, after 64 clocks in which the slowest prefilter (ss_hot) settles.
Every image lands on fc, so the switched-capacitor part gives it its gain at fc and the figure at out
is the same. The `aaf` bench prints it in both modes (`aaf_model_db_fast`, `aaf_model_db_slow`).

These figures come from the model, from `signoff sim signoff/truldi.toml aaf --corner
tt,ss_cold,ss_hot,ff_cold -j 1 --out build/run_aaf` on commit 3181780. The ideal-follower line comes
from `python3 -m truldi.alias rejection --ft-fast 0 --ft-slow 0` at the scales of that run. The
scales are those of the provisional sizes above.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| r_scale | 1.00196 | 1.10794 | 1.16971 | 0.84258 |
| c_scale | 0.99975 | 1.18297 | 1.18297 | 0.83692 |
| alias rejection, 20 / 10 MHz followers (dB), both modes | 56.23 | 65.09 | 66.78 | 44.52 |
| alias rejection, ideal followers (dB) | 54.18 | 63.32 | 65.08 | 42.02 |
| gain at fc at ins, 20 MHz followers (dB) | +0.335 | +0.169 | +0.037 | +0.268 |
| worst image at ins (dB), at fclk - fc | -55.89 | -64.92 | -66.74 | -44.25 |

Both modes read the same figures, since the slow mode halves every frequency, the followers'
included. The bench took 8 CPU-seconds a corner for both modes, the scale run 0.2 s of it.

At ff_cold the product of the scales is 0.705, below the 0.77 that the architecture estimated
(design review R18, 0.877 each). The resistor falls further with its temperature coefficient at -20
C, and the 3 x 3 um unit with the MIM's edge bias. The ideal prefilter then keeps 42.0 dB, 2 dB
above the architecture's 40 dB. Its gain at fc at ss_hot lies 0.31 dB below tt with ideal followers,
against the +-0.3 dB budget. Both figures move with the prefilter's drawn capacitor sizes.

## Aliasing sweep

![Aliasing sweep](aliasing.png)

The plot shows the gain from a tone at in to out at the tone's aliased frequency, relative to the
gain at fc, from near DC to twice the clock in each mode. It comes from the model at tt, from
`signoff sim closing/aliasing.toml aliasing --corner tt --out build/run_aliasing` on commit
3181780 (resonators extracted, the model bench's block figures in each mode, 20 / 10 MHz followers),
plotted with `python3 -m truldi.alias plot build/run_aliasing/spec/aliasing/tt --out
doc/aliasing.png` (generated, with its generator in `truldi/alias.py`). It has no transistor points,
since the transistor prefilter has no run yet. The plot takes them as `--marks` from a CSV of
`mode,freq_hz,rel_db` rows, or from a sign-off run's `spec/values.csv` (rows `aaf_alias_fast` and
`aaf_alias_slow`, marked at fclk - fc).

Without the prefilter every image reaches out as fc does. With it, fclk - fc is about 56 dB down
and fclk + fc about 63 dB. Each sweep run holds 99 tones of one half-clock zone on the bins of a
200-clock record, so that no two share an aliased frequency, and the model is linear, so each
tone's gain is the one it has alone. The gain at ins is read after 40 clocks of settling and
multiplied by the switched-capacitor part's response at the aliased frequency, from the same
model's impulse response. That gives 396 tones a mode, 23.25 kHz apart in the fast mode, in 25
CPU-seconds a mode. The bench's block runs take the rest of its 2.5 minutes.

## Agreement with the transistors

The `aaf_agreement` bench (`python3 -m truldi.modelbench aaf_agreement`) takes the transistor
prefilter's bench `aaf_alias` from `signoff/truldi.toml`. It inlines that deck's includes behind the
corner's header and netlist, runs it, writes its printout to `run.log` in the run folder as signoff
does, and runs its post script there. It then reads `aaf_alias_db` and the model's fast-mode alias
rejection at the same corner, and prints `aaf_model_diff_db`, the model less the transistors.
`aaf_agreement_slow` does the same in the slow mode: it sets the deck's one `.param rng=0` line to 1
and gives the post script `SIGNOFF_RNG=1`, and prints `aaf_model_diff_db_slow`. The deck is not in
the project yet, so neither bench is in a configuration and no row judges them.

## What the model leaves out

- Slewing and the OTA's second pole. Settling is one exponential from the last phase's output.
- The buffers' own settling. Their outputs are taken as settled at the end of each phase, so the kick
  of design review R12 is not modelled.
- Switch resistance, charge injection and clock feedthrough. The 1 kOhm source is in the prefilter,
  not in front of the input capacitor. With the prefilter off (`aaf_on 0`) in reaches the input
  branch as it is.
- The prefilter's amplifier beyond one pole (its output resistance, slewing, offset and noise), the
  kick of the input branch's capacitor on ins and the amplifier's recovery from it within phase 1,
  the range switches' resistance, and the prefilter's own distortion.
- Couplings between signal nodes and virtual grounds, which are taken to agnd (see above).
- Mismatch. The model runs at the corners only.
