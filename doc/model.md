# The real-number model

The model in `model/` is the filter's charge equations written out in SystemVerilog, one clock at a
time, with real numbers. It runs in Icarus (`iverilog -g2012`). It holds what the transistor filter
has and the ideal z-domain design leaves out: each OTA's finite gain and its large-signal curve, the
settling error of each phase (reference "Monolithic IF filter in SC technique", section 3.1,
eq. 19c), the compensation buffers' gain and offset, and the parasitic capacitance on each virtual
ground. The `model` bench uses it for the rejection row and the THD stretch row, since a 400-clock
transistor run cannot give the skirts or a clean spectrum, and the `agreement` bench holds it
against the transistor filter's centre frequency.

| file | block |
|---|---|
| `model/ota.sv` | OTA: the input it needs for an output, linear (`out / A`) or from its DC curve |
| `model/integrator.sv` | one integrator: Ck, its virtual-ground node, its OTA, settled once a phase |
| `model/resonator.sv` | one resonator: L and C integrators, a buffer on each virtual ground, Cc |
| `model/truldi.sv` | the filter: resonator_in and resonator_out, coupled through i1 and v2 |
| `model/truldi_tb.sv` | testbench: parameters from a file, impulse or sine in, v2 out per clock |
| `model/integrator_tb.sv` | testbench of one integrator's phase (settling and curve tests) |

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
| `test_ideal_figures_are_the_design_figures` | centre, bandwidth, gain and both sides' rejection equal `filter_figures` (32.77 dB) |
| `test_finite_gain_compensated_as_charge_model` | A = 100 and 300 with the parasitic CPAR: equal to `build_net` within 1e-6 dB |
| `test_finite_gain_uncompensated_moves_the_centre` | uncompensated at A = 100, the centre moves -1.42% as `build_net(comp=False)` says; compensated, -0.18% |
| `test_one_gain_reaches_its_own_integrator` | A = 50 on C2 alone matches `build_net` with that gain on C2, not on C1 |
| `test_buffer_gain_as_charge_model` | buffer gain 0.99 matches `build_net(buf_gain=0.99)` |
| `test_settling_error_known_answer` | one integrator: `out = settled (1 - eps)` with each phase's own B |
| `test_curve_solution_known_answer` | the curve's solution satisfies the charge equation on the table |
| `test_bent_curve_distorts` | a cubic curve gives a third harmonic and no second, and a square term gives the second |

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

## What the model leaves out

- Slewing and the OTA's second pole. Settling is one exponential from the last phase's output.
- The buffers' own settling. Their outputs are taken as settled at the end of each phase, so the kick
  of design review R12 is not modelled.
- Switch resistance, charge injection and clock feedthrough, and the 1 kOhm source in front of the
  input capacitor.
- Couplings between signal nodes and virtual grounds, which are taken to agnd (see above).
- Mismatch. The model runs at the corners only.
