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
the amplifier's input to agnd. The amplifier is an op-amp wired as a follower, of gain
A = wt / s + a0 and open-loop output impedance rout + 1 / (s cout). Its a0 = wt / wz is the zero
that the Miller compensation's resistor puts near 50 MHz, and cout stands for the rise of the output
impedance below the loop's bandwidth. The model's states are the voltage v1 across C1 (middle node
less output), y across C2, the output o, the op-amp's integrator q and the voltage w across cout.
The middle node m = v1 + o, y and o carry a capacitance matrix: C1 from m to o, Cb across R2 (m to
y), and Cm, C2 and CL from m, y and o to agnd:

    i1 = (u - m) / R1,   i2 = (m - y) / R2
    (C1 + Cm + Cb) dm/dt - Cb dy/dt - C1 do/dt = i1 - i2
    -Cb dm/dt + (C2 + Cb) dy/dt                = i2
    -C1 dm/dt + (C1 + CL) do/dt                = ia
    e = q + a0 (y - o),   dq/dt = wt (y - o),   ia = (e - w - o) / rout,   cout dw/dt = ia

where u is the source voltage for section a and a's output for section b. Section a's R1 takes the
source's 1 kOhm (`truldi.aaf.R_SOURCE`) in series. With wt = 0 the follower is ideal (o = y, and it
supplies o's current, so the first two rows hold with do/dt = dy/dt); with CL, Cm and Cb all 0 the
output is solved from the other states at each instant. A clock takes at least `steps` (64)
Runge-Kutta steps, and more where the outputs' stiffness, (1 + a0) / (rout CL), asks a shorter step
(section a's output takes about 160 a clock in the fast mode at tt). In the frequency domain,
section by section,

    (m - u) / R1 + (m - y) / R2 + s C1 (m - o) + s Cm m + s Cb (m - y) = 0
    (y - m) / R2 + s C2 y + s Cb (y - m) = 0
    Zo (s C1 (o - m) + s CL o) + o - A (y - o) = 0,   Zo = rout + 1 / (s cout)

(`truldi.alias.prefilter_response`). Without rout, cout, the zero and the wiring this is the
one-pole follower's K / (1 + s (R1 + R2) C2 + s R1 C1 (1 - K) + s^2 R1 R2 C1 C2),
K = 1 / (1 + s / wt), and with an ideal follower `truldi.aaf.response`.

The elements come from the drawn values, not from `truldi.aaf.REALISED`. The realised sections of
the AC fit fold the amplifier into each section's f0 and Q at tt, so scaling them by a corner's RC
would count the amplifier twice once the follower is modelled, and would carry tt's amplifier to
every corner. R1 = R2 are four res_high_po segments of the drawn length, C1 and C2 the drawn numbers
of units (`truldi.aaf.DRAWN`), each at its value at the corner. The wiring is the drawn block's,
from its extraction (`benches/aaf_wires.inc`, reduced by `truldi.aafparts.wiring`): C1's own fringe
and the middle node's coupling to the copy's switch node beside C1, the coupling across R2 as Cb,
every other branch of a section's nets to agnd, the amplifier's input capacitance on C2. On b's
output CL is its wiring, the hold capacitor and the input branch's 11 units, which sit on ins in
phase 1 when the sample is taken. In the slow mode each array is taken with its equal copy and the
copy's wiring, and the copy of C1's switch node joins the middle node. In the fast mode each copy's
free plate floats on its switch node, so the copy of C2 adds its series capacitance with that node
to C2, and the copy of C1 its series capacitance to the output. So the slow mode is its own set of
elements and its own amplifier, not the fast mode with every capacitor doubled.

Some of the circuit is left out: the resistors' own capacitance (about 3.3 fF a segment) and the
couplings between their inner nets, the range switches' capacitance and resistance (the latter puts
the copies of C1 and C2 behind about 1.2 kOhm in the slow mode; without it the slow mode read 0.11
to 0.38 dB less rejection on the schematic), the branches from the sections' nets to the
amplifiers' inner nets (on agnd), and any pole of the amplifier beyond its first. "On the drawn
prefilter" below gives their weight.

The parts are measured at the corner (`truldi.aafparts`, `benches/aaf_parts.inc`). One run holds one
res_high_po segment of each section's length at DC, one cap_mim_m3_1 unit at fclk - fc, and one
aaf_amp wired as a follower with no load, biased at the prefilter's own vbn. At fclk - fc of each mode
(4.185 and 2.0925 MHz) the follower's gain K, its output impedance Z (a current into its output,
its input held at vdd/2) and its input admittance Y give the op-amp's four figures and its input
capacitance:

    s K / (1 - K) = wt + a0 s,   Z / (1 - K) = rout + 1 / (s cout),   cin = Im(Y) / w

The aaf_alias deck measures them after its tones, and the model's own benches (`aaf`, `aliasing`)
measure them in `benches/aaf_parts.sp`, which runs the same circuit behind the drawn bias block. At
tt the follower reads wt = 2 pi 26.97 MHz, a zero at 51.7 MHz, rout 2.41 kOhm in series with 86 pF and
25.1 fF at the input in the fast mode, and 14.89 MHz, 92.6 MHz, 3.65 kOhm, 90 pF and 24.5 fF in the
slow mode (`tests/test_aafparts.py`). A scratch run from 1 to 20 MHz (not kept) held wt within 2% and
rout within 4% of their values at fclk - fc at every locked corner, so one frequency serves.

The state is carried by a fourth-order Runge-Kutta step, 64 steps a clock (`aaf_steps`). The step
reads in at its start, middle and end, so the model reads in at 128 points a clock, on a grid timed
from the falling edge and the last clock's period. At each falling edge it steps from the last one
to now, taking in between its samples linearly (the grid's points exactly, when the clock has kept
its period) and held after the last one. Samples are read after every other change at their
instant (`#0`), so a driver that changes in at the same instant is seen. The first clock after the model
starts knows no period yet, so it takes in linearly between its two edges. A step longer than 2.5
times the shortest time constant of the equations (1 / wt, or rout CL / (1 + a0) where the output is
stepped) stops the run.

The step is converged where the figure is read. At the tt parts the model follows
`prefilter_response` within 0.01 dB at fc and fclk - fc in both modes. The higher images read up to
0.19 dB high at 2 fclk + fc in the slow mode, where b's output decays in about one step; 128 steps
bring them within 0.01 dB (`test_halving_the_step_of_the_measured_prefilter`). The rejection is set
by fclk - fc at every locked corner, so it is within 0.01 dB.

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
| `test_example_testbench` | the example reads the prefilter's gain times the switched-capacitor part's at 465 kHz within 0.02 dB, with the prefilter of its tt parts |
| `test_measured_prefilter_follows_its_equations` | the tt parts, every element in use: fc and fclk - fc within 0.01 dB of `prefilter_response`, the higher images within 0.2 dB; 59.84 dB fast, 58.97 dB slow |
| `test_halving_the_step_of_the_measured_prefilter` | 128 steps against 64, slow mode: fc and fclk - fc within 0.005 dB, 2 fclk + fc brought within 0.01 dB of `prefilter_response` |
| `test_prefilter_response_reduces_to_the_one_pole_follower` | no output impedance and no zero: the one-pole follower's closed form, to 1e-12 |
| `test_each_follower_figure_reaches_the_rejection` | twice ft, rout, cin, cout or fz moves the tt rejection by -1.68, +0.67, +0.46, -0.21 or -0.17 dB, so the known answer catches a factor of two in each |
| `tests/test_aafparts.py` | the parts printout read; an op-amp of known ft, zero, rout, cout and cin recovered from its K, Z and Y to 1e-9; the tt run's figures; each element of the prefilter of the parts; swapped signs, missing, repeated and garbled lines that fail |
| `tests/test_aafbench.py` (model) | the post script at the tt parts: 59.84 dB fast, 58.97 dB slow, the difference +6.04 dB against transistors of 53.80 dB and -19.98 dB against 79.82 dB; a missing log, parts line or mode, a garbled line or a failed run give no figure and exit 1 |

`tests/test_alias.py` also holds the readers (the sweep file, the plot's marks), the sign of the
model's difference from the transistors, and inputs that must fail: prefilter parameters out of range
or not whole, negative amplifier figures or loads, a garbled or empty tone file, a floating `range`,
and a step too long for the follower.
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
is the same. The `aaf` bench prints it in both modes (`aaf_model_db_fast`, `aaf_model_db_slow`), with
the source's 1 kOhm in front and the parts measured behind the drawn bias block. At tt it reads
62.91 dB fast and 61.71 dB slow (`signoff sim signoff/truldi.toml aaf --corner tt --out
build/runO_aaf`, the model of commit ddd60bd with the drawn wiring, 28.2 CPU-seconds with the parts
run; the model of commit 5b91b0c, without the wiring, read 59.98 and 59.11 dB). The agreement below
drives the model at `in` instead, as the transistors' figure is read from there, which reads 0.14
dB lower at tt.

## Aliasing sweep

![Aliasing sweep](aliasing.png)

The plot shows the gain from a tone at in to out at the tone's aliased frequency, relative to the
gain at fc, from near DC to twice the clock in each mode. It comes from the model at tt with the
drawn prefilter's wiring (attempt 4 below), run N: `signoff sim closing/aliasing.toml aliasing
--corner tt --out build/runN_aliasing` on commit ddd60bd (resonators extracted, the model bench's
block figures in each mode, the prefilter of the parts measured at tt; 167.8 CPU-seconds), plotted
with `python3 -m truldi.alias plot build/runN_aliasing/spec/aliasing/tt --out doc/aliasing.png
--marks build/runM_alias/spec/values.csv` and a caption (generated, with its generator in
`truldi/alias.py`). The crosses are the drawn prefilter's worst image at tt in each mode, from
aaf_alias in run M below (extracted), marked at fclk - fc, where it lies at tt. The plot takes marks
from signoff's `spec/values.csv` (rows `aaf_alias`, those of the run folder's corner) or from a CSV of
`mode,freq_hz,rel_db` rows.

Without the prefilter every image reaches out as fc does. With it, fclk - fc is 62.9 dB down in the
fast mode and 61.7 dB in the slow mode, fclk + fc 70.8 and 69.4 dB, and 2 fclk - fc 85.8 and 79.1 dB
(read from the sweep, with the source's 1 kOhm in front). The drawn prefilter's transistors read
fclk - fc 64.3 and 62.6 dB down at tt, from `in` rather than from the source.
Each sweep run holds 99 tones of one half-clock zone on the bins of a 200-clock record, so that no two
share an aliased frequency, and the model is linear, so each tone's gain is the one it has alone. The
gain at ins is read after 40 clocks of settling and multiplied by the switched-capacitor part's
response at the aliased frequency, from the same model's impulse response. That gives 396 tones a
mode, 23.25 kHz apart in the fast mode.

## Agreement with the transistors

The row `aaf_model_agreement` holds the model's alias rejection within 1 dB of the transistors' at
every locked corner in both modes. Both figures come from one run of the aaf_alias bench. After its
five tones the deck measures the prefilter's parts at that corner (above), and its post script
(`truldi.aafbench`) reads them from the run's log, builds the model's prefilter and runs
model/aaf.sv through Icarus in the run's mode. The model is driven at `in`, with no source resistance,
since the transistors' gains are read against the tone at `in`, and fits 20 clocks after its 64 of
settling (within 0.001 dB of 40 at ss_cold and ss_hot). The post script prints `aaf_model_db` and
`aaf_model_diff_db`, the model less the transistors. No second transistor run is needed, so the
command benches that ran the transistor deck again for the agreement are gone.

Run D is `signoff sim signoff/truldi.toml aaf_alias --corner tt,ss_cold,ss_hot,ff_cold --at rng=0,1
-j 2 --out build/runE_alias` on commit 5b91b0c, schematic. The transistors' figures are those of the
bench with its images at 2 fclk -+ fc stepped at a 120th of their period (doc/aaf.md).

| figure (dB) | mode | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| transistors, aaf_alias_db | fast | 60.32 | 70.70 | 72.59 | 47.61 |
| | slow | 59.38 | 69.42 | 71.45 | 46.27 |
| model, aaf_model_db | fast | 59.84 | 70.04 | 72.06 | 47.17 |
| | slow | 58.98 | 69.02 | 71.00 | 45.93 |
| aaf_model_diff_db (row: -1 to +1) | fast | -0.48 | -0.67 | -0.53 | -0.44 |
| | slow | -0.40 | -0.40 | -0.45 | -0.34 |

The model reads 0.34 to 0.67 dB less rejection than the transistors everywhere. In a scratch nodal
analysis (not kept), against an AC run of the transistor circuit with phase 1 held, a nodal model
with every element of spice/aaf.sp and the follower's measured gain and output impedance at every
frequency still read up to 0.46 dB low in the fast mode, so most of the fast mode's difference lies
outside what this model leaves out. In the slow mode most of it is the range switches' resistance
(above). The bench itself reads the worst image within 0.2 dB of that AC run.

### On the drawn prefilter

Run D simulated the prefilter's schematic. Once the prefilter is drawn, aaf_alias simulates its
extraction, and the row is not met: in `signoff/aaf.toml` of `make test` on commit ff4c823 the
transistors read 64.31 / 62.59 dB at tt (fast / slow), 75.81 / 72.77 at ss_cold, 78.17 / 71.64 at
ss_hot and 51.40 / 49.64 at ff_cold, and the model 0.6 to 6.1 dB less (-4.47 / -3.61, -5.78 /
-3.75, -6.11 / -0.65, -4.23 / -3.72). The drawn sections carry far more wiring than the estimates
the model took then (the estimates that spice/aaf.sp held before the block was drawn): signoff's extraction of the prefilter puts 551 fF on section
a's middle node (20 fF estimated), 116 fF on its amplifier input (15 fF), 547 fF on its C1 copy's
switch node (10 fF) and 1.25 pF on its output (0.48 pF), much of it coupling between the section's
own nets rather than to ground. The model has no middle-node load at all. The fix is the model
taking the drawn prefilter's extracted loads, split into what reaches ground and what couples the
section's nets, as the design module takes the resonators' (truldi.extracted). Until then the row
stands in `signoff/pending`.

The drawn block's wiring is now in the project as a table that a bench or the model can take,
`benches/aaf_wires.inc` (truldi/aafwires.py, checked against the build by `make parasitics-check`);
aaf_loop takes it (doc/aaf.md), and so does the model (attempt 4 below). What a model of this form
can reach was analysed at
tt in the fast mode, against the transistors' 64.31 dB (fclk - fc, the worst image), with scratch
scripts and decks on the run folder of `signoff sim signoff/aaf.toml aaf_alias --corner tt` on commit
2e0e9df (not kept):

| circuit | worst image (dB) | less the transistors |
|---|---|---|
| the extracted prefilter, AC, the sampled capacitor held on ins | 64.30 | -0.01 |
| the same with every branch to the amplifiers' inner nets removed | 63.65 | -0.66 |
| the same with each amplifier replaced by the model's op-amp (the follower's fit, measured with the amplifier's own extracted devices and wiring), branches to the amplifiers' inner nets and between each amplifier's input and output removed | 63.79 | -0.52 |
| as above with ideal resistors | 63.66 | -0.65 |
| as above with the range switches as their capacitance off (6.2 fF a tgate terminal, 2.8 fF the nfet's drain, measured at tt) | 63.65 | -0.66 |
| as above without the 47 branches that touch the resistors' inner nets (each 1.1 fF or less, most between segments of R1 and R2, which are drawn interleaved as a matched pair) | 63.21 | -1.10 |
| a nodal analysis of the model's equations with every extracted branch between the sections' nets, the switches' capacitance, the follower measured with its extracted wiring, ideal resistors | 63.21 | -1.10 |
| the same with the follower measured without wiring, as the parts run measures it today, no switch capacitance, and the branches to the amplifiers' inner nets on agnd | 62.97 | -1.34 |
| the model today (sections' wiring from the old estimates, no middle-node load) | 59.84 | -4.47 |

The nodal analysis and the op-amp deck agree once they hold the same elements (63.21 dB both), so
the steps are these. The sections' wiring takes the model from -4.47 to about -1.3 dB; the follower
measured with its drawn wiring and the switches' capacitance give 0.24 dB more. Then 0.45 dB comes
from couplings of about 1 fF between the resistors' inner nets: at fclk - fc the prefilter passes
only 600 ppm of its input, and a femtofarad across the segments of R1 and R2 is comparable with that
path. The rest, 0.65 dB, is the resistors' own capacitance (0.13 dB) and the amplifiers' inner
wiring seen by the sections with the follower's fit at one frequency (0.51 dB). A model that holds
each section as the design's lumped R1, R2, C1 and C2 can't take the resistors' inner couplings without distributed resistors, so at tt it would stay about
1 dB under the transistors even with every lumped part taken from the extraction. The row stands in
`signoff/pending`; its reach, on this analysis, needs the resistors as segments with their
extracted couplings, which is a netlist of the drawn block more than a model of it.

The bench it is judged against reads the worst image within 0.01 dB of an AC run at tt but about
0.7 dB high at ss_cold (doc/aaf.md, "Attempts at the CPU budget, and the bench's
own accuracy"), so at ss_cold the row's 1 dB holds the model and the bench's own error together.

### Attempts

Each attempt is the model at run D's parts, against run D's transistors. The first two ran the post
script's model with the figures left out, in a scratch script (not kept).

| attempt | model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | drawn R and C at the corner's parts, wiring and the amplifier's input capacitance, the follower as one pole at its measured ft | -1.95 / -2.21 | -2.97 / -2.78 | -3.00 / -2.91 | -1.21 / -1.34 |
| 2 | attempt 1 and the output resistance rout | -1.27 / -1.22 | -2.20 / -1.79 | -2.31 / -2.07 | -0.81 / -0.76 |
| 3 | attempt 2 and the zero and cout | -0.48 / -0.40 | -0.67 / -0.40 | -0.53 / -0.45 | -0.44 / -0.34 |
| 3, drawn | attempt 3 against the drawn prefilter (`signoff/aaf.toml` in make test on commit ff4c823) | -4.47 / -3.61 | -5.78 / -3.75 | -6.11 / -0.65 | -4.23 / -3.72 |
| 4, drawn | attempt 3 with the drawn wiring (the model above; run M) | -1.54 / -1.01 | -3.23 / -1.65 | -3.59 / +1.05 | -0.83 / -0.63 |

Differences in dB, model less transistors, fast / slow. Run M is `signoff sim signoff/truldi.toml
aaf_alias --corner tt,ss_cold,ss_hot,ff_cold` on the tree committed with this table (the drawn
prefilter, extracted; the transistors' figures are those of the other drawn runs to the digit). The
first three rows are on the schematic prefilter. The one-pole follower reads too little
rejection, and most at ss_cold and ss_hot, where the sections have taken the image furthest down and
what passes through the amplifier weighs most. Its phase lag is larger than the real amplifier's,
whose zero near 50 MHz takes back part of it, and its output is an ideal source, where the real one
lets part of C1's current through. Only the op-amp with both reaches 1 dB at every corner.

Against the transistors' figures of run C (doc/aaf.md, the bench with every image at a 40th of its
period), the same model reads -0.48 / -0.40 at tt and -0.44 / -0.34 at ff_cold, but +1.13 / -0.40 at
ss_cold and +3.41 / +1.55 at ss_hot. There the bench's worst image was 2 fclk -+ fc at the
transient's own error (doc/aaf.md), not the prefilter.

The parts cost ngspice two operating points and two AC runs at one frequency a mode after the
tones, and the idle follower costs the transients little. Run D took 406.3 CPU-seconds for its eight runs, 50.8 a run,
against 293.8 (36.7 a run) for the deck of run C run in the same way just before it on the same
machine (`/usr/bin/time` around each `signoff sim`). About 4.7 s of the difference is the finer step
at 2 fclk -+ fc (6800 more time points a run), about 6 s the model's run in the post script (the whole
post script took 7.2 CPU-seconds at tt), and the rest the parts run and the idle follower, within the
shared machine's spread.

Attempt 4 takes the drawn wiring, which brings the model within 1 dB at ff_cold and within about
1.5 dB at tt, but leaves it 3.2 to 3.6 dB under the transistors at ss_cold and ss_hot in the fast
mode. At ss_cold in the fast mode the 3.23 dB splits as follows (AC runs of the extracted prefilter
with the sampled capacitor held on ins, scratch decks on the run folder of `signoff sim
signoff/aaf.toml aaf_alias --corner ss_cold`, commit 2e0e9df, not kept): the bench reads the worst
image 0.74 dB above the AC run (75.81 against 75.07 dB); removing the branches that touch the
resistors' inner nets takes the AC figure to 74.39 dB, removing those into the amplifiers' inner
nets to 74.36 dB, and removing both to 73.69 dB (1.38 dB); the remaining 1.10 dB to the model's
72.59 dB holds the follower's fit at one frequency, its unmeasured wiring, and the resistors' and
switches' own capacitance, as at tt. At ss_cold and ss_hot the worst image is 76 to 78 dB down, where the couplings that the lumped sections leave
out (between the resistors' inner nets, into the amplifiers' inner nets) weigh most, and where the
bench itself read the worst image about 0.7 dB high at ss_cold (above). At ss_hot in the slow mode the worst image is
2 fclk + fc, which the bench reads with 1 to 2 dB of scatter. With the outputs stepped, section a's
output sets the step (about 160 a clock at tt in the fast mode), and run M took 585.8 CPU-seconds for
its eight runs, 73 a run, about 12 more than with the model of attempt 3.

## What the model leaves out

- Slewing and the OTA's second pole. Settling is one exponential from the last phase's output.
- The buffers' own settling. Their outputs are taken as settled at the end of each phase, so the kick
  of design review R12 is not modelled.
- Switch resistance, charge injection and clock feedthrough. The 1 kOhm source is in the prefilter,
  not in front of the input capacitor. With the prefilter off (`aaf_on 0`) in reaches the input
  branch as it is.
- In the prefilter: the elements listed in its section (the resistors' own capacitance and the
  couplings between their inner nets, the range switches' capacitance and resistance, the wiring
  into the amplifiers' inner nets, b's load on a beyond the wiring), the
  amplifier's figures away from fclk - fc, its slewing, offset and noise, the kick of the input
  branch's capacitor on ins and the amplifier's recovery from it within phase 1, and the
  prefilter's own distortion.
- Couplings between signal nodes and virtual grounds, which are taken to agnd (see above).
- Mismatch. The model runs at the corners only.
