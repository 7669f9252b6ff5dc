# Truldi

Truldi is a fourth-order switched-capacitor IF channel filter in SKY130 (sky130A, 1.8 V devices) for
the receiver of a wearable health-monitor radio. It is a bandpass centred at one tenth of its clock:
465 kHz with a 30 kHz -3 dB bandwidth from a 4.65 MHz clock, or, with `range` high and a 2.325 MHz
clock, 232.5 kHz and 15 kHz with every amplifier's bias halved. Supply 1.7 to 1.9 V, -20 to 85 C,
single-ended, output into 2 pF.

The response is a doubly terminated 0.1 dB Chebyshev ladder (second-order lowpass prototype,
unequal terminations) transformed to a bandpass and built as a leapfrog of switched-capacitor
integrators (lossless discrete integrators, insensitive to the stray capacitance of their plates)
with bilinear terminations, whose counts were drawn for a passband ripple of 0.076 dB in the charge
model (`truldi.design`, doc/ripple.md). Each of its two resonators
carries finite-gain compensation: a unity-gain buffer on each integrator's virtual ground, one
capacitor Cc and its four switches make the resonator's pole frequency and Q insensitive to the
amplifiers' gain, so that single-stage folded-cascode OTAs suffice. `truldi/design.py` describes the
compensation and how it was derived. A fourth-order continuous-time lowpass, the prefilter `aaf`
(two Sallen-Key sections, doc/aaf.md), stands between the pin `in` and the sampler and keeps the
images at k fclk +- fc at least 49 dB below the passband. Every block is drawn in Magic, and every
filter figure is simulated on the whole core and prefilter extracted from their layout.

```
 clk ───────► clkgen ── p1 p1b p2 p2b ───────────────────────────────────────┐ (all switches)
 range ─────► bias ──── vbn vbp vcn vcp (all amplifiers; half current when range = 1)
                                                                              │
 in ─(1 k, bench)─► aaf ── ins ─► resonator_in ── i1 ───────► resonator_out ─┬──► out ─ 2 pF (bench)
                    lowpass         L1, C1, RS      ◄──── v2 ───   C2, L2, RL     │
                                    2 OTA + 2 buffers + Cc         2 OTA + 2 buffers + Cc
 agnd (vdd/2 from the bench) ► every OTA's + input, every reference plate
 (every block drawn; the core 267 x 739 um, 0.198 mm2; the prefilter 258 x 184 um, 0.047 mm2)
```

## Results

Every row of the specification is met at the four locked corners and under mismatch on the whole
core and prefilter extracted from their layout, with the prefilter in the signal path. The CI run of
commit 72dbab5 (`.ci/run` on a clean clone with an empty HOME, 2026-12-23, run H of the datasheet)
ended SIGNOFF PASS on six configurations (both resonators, the prefilter, bias, clkgen and the core)
and SIGNOFF OPEN on the whole filter's: every locked row is met there, and the project's own row
on the model's alias agreement is not, which `signoff/pending` states. Every planted fault was
caught. The goal beyond the required limits for distortion (`thd`) is met; the one for dynamic
range is not. The datasheet, `doc/datasheet.md`, has each row's figure at each corner with its
source and run, the system designer's figures, the power, the area and what is not met.

| row | limit | worst figure (run H) | source |
|---|---|---|---|
| centre error, both modes, corners and 10 mismatch samples | -1 to 1% | +0.067% (slow, ff_cold) | transistors, core and prefilter extracted |
| bandwidth error, fast | -8 to 8% | -0.40% (ff_cold) | transistors, core and prefilter extracted |
| centre gain, fast, from the pin through the prefilter | -1 to 1 dB | +0.60 dB (ss_cold) | transistors, core and prefilter extracted |
| offset, mean -+ 3 sigma over 10 mismatch samples | -20 to 20 mV | -10.7 to +11.5 mV | transistors, core and prefilter extracted |
| rejection at the centre +-100 kHz | at least 28 dB | 32.1 dB | real-number model |
| model against transistors, centre | -0.5 to 0.5% | -0.050% (ff_cold) | model against transistors |
| power at tt, fast and slow | 8 mW, 4 mW | 6.35 mW, 3.32 mW | transistors, core and prefilter extracted |
| THD at 200 mV peak (goal) | at most -50 dBc | -76.1 dBc (ss_hot) | real-number model |
| dynamic range (goal) | at least 60 dB | 48.2 dB (ff_cold), not met | estimate: .noise plus sampled kT/C |
| alias rejection at the sampler, both modes (the project's) | at least 40 dB | 49.6 dB (slow, ff_cold) | the drawn prefilter extracted |
| passband ripple of the chain, both modes | (none) | 0.062 to 0.138 dB | transistors, core and prefilter extracted |
| core area, without the prefilter | at most 0.2 mm2 | 0.1977 mm2 (267.4 x 739.2 um); the prefilter 0.0474 mm2 | layout |

![filter_fast at tt](doc/filter_fast_tt.png)

The fitted fourth-order response of the switched-capacitor filter from its sampled input `ins`
(filter_fast, tt, run H, the core and prefilter extracted; `python3 -m truldi.plot` on the run's
samples) beside the charge model of the same capacitor counts with ideal amplifiers (truldi.design);
the dotted lines mark clock/10 +- 100 kHz. Its own gain reads +0.10 dB; with the prefilter's droop
of 0.064 dB the chain from the pin reads +0.036 dB, the figure of the gain row.
`doc/filter_slow_tt.png` is the same for the slow mode.

![the drawn core](doc/truldi_layout.png)

The drawn core (`make layout-top-plot`): resonator_out above resonator_in, bias in the lower left
corner, clkgen beside resonator_out's amplifiers, the phase bundle and the shielded bias lines in
the left column (`doc/top.md`).

Truldi has no digital logic. The clock comes from outside at each mode's rate and `range` acts on the
bias alone, so the sign-off's logic checks (a self-checking testbench, a reset test, place and route,
timing and a logic fault) do not apply.

## Using the filter from your own deck

`examples/truldi_tone.sp` runs the filter with plain ngspice, without the sign-off tool:

```
export PDK_ROOT=/opt/pdk
make layout-top                           # the whole core drawn and extracted: build/top/truldi.ext.spice
cd examples && ngspice -b truldi_tone.sp  # a 465 kHz tone for 60 clocks, about 90 s
```

The core is the subcircuit `truldi` with the ports `in out clk range agnd vdd vss`. A deck includes
`build/top/truldi.ext.spice` (the extracted core) or `spice/truldi.sp` with the blocks' netlists
(its schematic), and the kit's models with `.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt`.
The kit's models need `set ngbehavior=hsa` in a `.spiceinit` in the folder where ngspice starts
(`examples/.spiceinit`). The DC operating point of the whole filter does not converge, because each
integrator's OTA is open-loop at DC: the transient starts from `.ic` at agnd on every OTA output,
virtual ground and buffer output (no `uic`), with the clock low at t = 0 and `optran 1 1 1 0 10u 0`
so that a failed operating point stops the run. `doc/using.md` gives the pins, the node names for
`.ic`, the options the benches use, and the views of every block (schematic, symbol, SPICE, layout,
extracted netlist, model); `xschem/truldi.sym` is the core's symbol.

## Use

| target | what | time on this machine |
|---|---|---|
| `make test` | the check that CI runs (`.ci/run` calls it): Python packages, netlists, pytest, layouts and their antenna rules, the design module's wiring table against the build, `signoff run` on each configuration in `signoff/`, then `signoff/pending` | 33 minutes on 8 cores (see below) |
| `make sim` | filter_fast at tt on the extracted core and a plot of its fitted response beside the charge model's, `build/filter_fast_tt.png` | 7 to 15 minutes |
| `make layout` | both resonators drawn by `layout/resonators.tcl` into `build/layout`, each with the extracted netlist that its bench simulates; bias and clkgen first (`make layout-blocks`, `build/blocks`) | under a minute |
| `make layout-top` | the whole core drawn by `layout/truldi.tcl` from the blocks, into `build/top`, with its extracted netlist, which every whole-filter bench simulates | about a minute |
| `make layout-plot`, `make layout-blocks-plot`, `make layout-top-plot` | the layout PNGs in `doc/` from the built GDS | seconds |
| `make layout-rules` | antenna rules of every drawn block and of the core (Magic's antennacheck, after a planted case it must catch) | under a minute |
| `make couplings` | `doc/couplings.md`: each resonator's extracted couplings from top plates and virtual grounds to bottom plates and outputs | under a minute |
| `make parasitics-check` | `truldi/parasitics.py` (the wiring that the design module, ota_loop's loads and Cc take from the layout) and `benches/aaf_wires.inc` (the drawn prefilter's wiring that aaf_loop takes) against the build | seconds |
| `make recovery` | the whole filter started from the rails and after a burst, every corner, both modes (`doc/recovery.md`) | about 90 minutes on 8 cores |
| `make crossings` | each block's bench at the crossings of the ranges, then the filter at the one with the least margin (`doc/crossings.md`) | about 30 minutes |
| `make bwbudget` | filter_fast at tt on diagnostic copies for the bandwidth error budget (`doc/bandwidth_budget.md`); four of its patches no longer apply to the drawn core (`signoff/pending`) | about 20 minutes |
| `make compensation` | filter_fast at tt with and without the compensation (`doc/compensation.md`) | about 12 minutes |
| `make compensation-low-gain` | filter_fast at tt with every OTA loaded to a gain of about 100, with and without the compensation (`doc/compensation.md`) | about 12 minutes |
| `make compensation-plot` | the four fitted responses of the two runs above on one plot, `build/compensation_low_gain.png` | seconds |
| `make mode-change` | the whole filter at tt through a change to the slow mode and back (`doc/mode_change.md`) | about 25 minutes |
| `make curves` | the model's response in both modes at the four corners with the transistor fits of a signoff run marked, and the THD spectrum (`build/curves/`, the datasheet's curves) | a few minutes |
| `make system` | the system designer's runs on the extracted core: tones against the fit, the largest input, supply rejection, the agnd source and the clock's duty cycle (closing/system.toml, `doc/system.md`) | about 150 CPU-minutes |

CI time: the CI run of commit 6df7e6b (run P of doc/datasheet.md, `.ci/run` on a clean clone with
an empty HOME, 2026-12-23 from 11:53 UTC) took 35 minutes on this 8-core machine and 212.9
CPU-minutes (user and system, `.ci/run` and its children, which `.ci/run` prints at its end),
against a budget of 240. The CI run of commit 5fc1c2b (the same benches; the commits between the two change
docs, plots and the prefilter post scripts' reading of the mode) took 216.6 CPU-minutes in 36
minutes. Run K, of commit 3ba34d0, which differs from 6df7e6b in comments and docs alone, took
230.6 in 38 minutes, so runs of the same work spread by up to 18 CPU-minutes on this shared machine
(run H, of commit 72dbab5, took 230.0 and run J, of commit c0271ea, 219.3). The CI runs of
commits 6de0722, 5b830e5 and 700f9f4 (`.ci/run` on a clean clone with an empty HOME, 2026-12-24 from
02:21, 03:05 and 03:56 UTC) took 240.4, 269.5 and 282.5 CPU-minutes in 39, 44 and 47 minutes, with
the same verdicts: all three over the budget of 240. None of these commits changes a bench, a
netlist or a test from ff710d1 (221.2 CPU-minutes), and the same pytest run took 329, 371 and 432 s
in them, so this shared machine slowed from run to run; runs of the same work spread from 213 to 283
CPU-minutes, and the whole check does not hold its budget. The miss stands in `signoff/pending`
(ci_cpu_time). On a 2-core machine 213 to 283 CPU-minutes need at least 107 to 142 minutes, past
CI's 120-minute limit at the top of that spread; that has not been run. The whole-filter benches
run 300 clocks instead of 400 (doc/convergence.md), which paid for the prefilter. The shares below
come from single runs on this machine, so they add up only roughly:

| share | CPU-minutes | from |
|---|---|---|
| 32 whole-filter runs on the extracted core and prefilter (both modes at four corners and ten mismatch samples, and the agreement bench's four), 300 clocks | about 160 (5 each) | filter_fast at tt on the drawn prefilter: 321.5 CPU-seconds (doc/aaf.md) |
| the rest of `signoff/truldi.toml`: model and noise at four corners, the block benches, aaf_alias and aaf_loop at eight points, three planted faults | about 35 | the difference |
| `signoff/resonator_out.toml` and `signoff/resonator_in.toml` | about 8 each | their own `signoff run` (run F) |
| `signoff/aaf.toml` | 7.7 | its own `signoff run` (doc/aaf.md), before its post script left out the model (about 0.7 less since) |
| `signoff/core.toml`, `signoff/bias.toml`, `signoff/clkgen.toml` | 2.2, 0.7, 0.6 | their own `signoff run` |
| pytest, layouts, extractions and antenna checks | about 8 | pytest: about 4.5 minutes of one core |

The prefilter's own share is over its budget of 10 CPU-minutes: its bench aaf_alias runs at eight
corner and mode points in both `signoff/truldi.toml` and `signoff/aaf.toml` on the same extraction,
56 to 61 CPU-seconds a run at tt and 73 with the model's post script in `signoff/truldi.toml`
(run M of doc/model.md), about 17 CPU-minutes for the sixteen. Three recorded attempts at a cheaper
deck moved its worst image by up to 1.1 dB (doc/aaf.md, "Attempts at the CPU budget"). Every
whole-filter run grows by about 6% with the prefilter (filter_fast at tt, extracted, 337.4 against
318.9 CPU-seconds side by side, doc/aaf.md), within the 10% that the plan allows. It stands in
`signoff/pending` (aaf_cpu_share).

Tools the project needs: `signoff` (the machine's sign-off command, installed with the machine),
ngspice, xschem, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib
and pytest (`make deps` installs the Python packages). `signoff`'s last line is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row not yet met and every part not yet built, with its reason.

## Set-up

A fresh machine needs the tools that come with it on the PATH (`signoff`, ngspice, xschem, Magic, make and
patch), Python 3 with pip, and the SKY130 kit. `PDK_ROOT` must name the folder that holds the kit,
so that `$PDK_ROOT/sky130A` exists (`/opt/pdk` on this machine). When it is unset, empty or wrong,
`make netlist`, and with it every target that simulates or tests, stops with a message that says so.

```
export PDK_ROOT=/opt/pdk
make deps   # numpy, scipy, matplotlib and pytest at the pinned versions, with pip
make sim    # filter_fast at tt on the extracted core, 7 to 15 minutes of one core; plot in build/filter_fast_tt.png
make test   # the CI check (deps, netlists, pytest, layouts, signoff run, pending list)
```

`make sim` and `make test` run `make deps` themselves, so the three commands can be given in any
order. The plots in `doc/` are not overwritten by `make sim`; they stay those of the run that their
captions name.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `buffer`, `bias`, `clkgen`, `tgate`, `aaf_amp` (sizes with their reasons in each); the core's schematic `truldi.sch` and the symbols of the core and its blocks, written by `make_top.py` |
| `spice/` | hand-written levels: `aaf` (the prefilter), `resonator_in`, `resonator_out`, `truldi` (the LVS references of the drawn blocks) |
| `layout/` | Magic scripts: `resonators.tcl` (both resonators, each from its own table), `aaf.tcl`, `bias.tcl`, `clkgen.tcl`, `truldi.tcl` (the core), `draw.tcl` (their shared procedures), `extract.tcl`, `top_wiring.tcl`; Python: `ports.py` (the extracted netlist the benches simulate), `junctions.py`, `magic_log.py` with `magic_warnings.txt`, `rules.py` (antenna), `couplings.py`, `plot.py` |
| `benches/` | ngspice decks: `filter_fast`, `filter_slow` (bodies `filter.inc`, `filter_dut.inc`), `resonator`, `resonator_in`, `core`, `ota_loop` (loads `ota_loads.inc`, generated), `buffer_loop`, `bias_startup`, `clkgen_check`, `tgate_check`, `aaf_alias` (with `aaf_parts.inc`), `aaf_loop` (with `aaf_wires.inc`, the drawn prefilter's wiring, generated by `truldi/aafwires.py`), `aaf_response`, `aaf_parts` and `aaf_input`, `model_blocks` (the model's block figures), `noise_amps`, `noise_parts` and `noise_aaf` (the noise bench), `filter_tone` and `filter_psrr` (the system runs), `mode_change`, and the recovery decks (body `recovery.inc`) |
| `model/` | the real-number SystemVerilog model: `ota`, `integrator`, `resonator`, `leapfrog` (the switched-capacitor part), `aaf` (the prefilter, stepped in continuous time), `truldi` (the ported top: `in`, `out`, `clk`, `range`), and the testbenches `truldi_tb`, `integrator_tb`; `examples/truldi_tone.sv` instantiates the ported model |
| `truldi/` | Python: `design` (prototype, leapfrog, capacitor counts, charge model, compensation), `scnet` (charge-domain analysis), `ripple` (the ripple study), `aaf` (the prefilter's design), `extracted` and `parasitics` (the drawn wiring, generated), `aafwires` (the drawn prefilter's wiring), `fit` (pulse fit, through the prefilter), `tone` (tone gain, THD), `figures`, `loads`, `model`, `modelbench`, `alias` and `aafparts` (the model's prefilter and its sweep), `aafbench` and `aafresponse` (the prefilter's post scripts), `blocks` and `capread` (the model and its benches), `noise`, `recovery`, `settle`, `window`, `runs`, `results`, `plot`, `curves`, `compare` |
| `signoff/` | `truldi.toml` (the whole filter, kind models), `resonator_out.toml` with its locked limits copy, `truldi.limits.toml` (the locked copy), and the project's own configurations of the drawn blocks with their limits files: `resonator_in`, `aaf`, `bias`, `clkgen`, `core` (the whole core); `pending` |
| `closing/` | configurations for the runs outside CI: `recovery.toml`, `crossings.toml`, `mode_change.toml`, `response.toml`, `aliasing.toml`, `system.toml` |
| `examples/` | `truldi_tone.sp`, the filter from a plain ngspice deck, with its `.spiceinit`; `truldi_tone.sv`, the ported model from a testbench |
| `tests/` | pytest; `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `using.md`, `system.md`, `aaf.md`, `top.md`, `couplings.md`, `blocks.md`, `model.md`, `noise.md`, `ripple.md`, `fit_check.md`, `crossings.md`, `recovery.md`, `mode_change.md`, `bandwidth_budget.md`, `convergence.md`, `compensation.md`, plots |

## References

- G. Fischer, "Monolithic IF filter in SC technique", Bulletin SEV/VSE 76 (1985) no. 21 (in German):
  section 2.1 and Table I (LDI ladder synthesis), Fig. 7 (bilinear terminations), section 3.1,
  eq. 19 to 22 (amplifier errors), section 3.2 (finite-gain compensation).
- D. von Grünigen, "An introduction to switched-capacitor filters", Bulletin SEV/VSE 76 (1985) no. 7
  (in German).
