# Truldi

Truldi is a fourth-order switched-capacitor IF channel filter in SKY130 (sky130A, 1.8 V devices) for
the receiver of a wearable health-monitor radio. It is a bandpass centred at one tenth of its clock:
465 kHz with a 30 kHz -3 dB bandwidth from a 4.65 MHz clock, or, with `range` high and a 2.325 MHz
clock, 232.5 kHz and 15 kHz with every amplifier's bias halved. Supply 1.7 to 1.9 V, -20 to 85 C,
single-ended, output into 2 pF.

The response is a doubly terminated 0.1 dB Chebyshev ladder (second-order lowpass prototype,
unequal terminations) transformed to a bandpass and built as a leapfrog of stray-insensitive
lossless discrete integrators with bilinear terminations. Each of its two resonators carries
finite-gain compensation: a unity-gain buffer on each integrator's virtual ground, one capacitor Cc
and its four switches make the resonator's pole frequency and Q insensitive to the amplifiers' gain,
so that single-stage folded-cascode OTAs suffice. `truldi/design.py` describes the compensation and
how it was derived. The output resonator is drawn in Magic, and every filter figure is simulated with
its extracted netlist.

```
 clk ───────► clkgen ── p1 p1b p2 p2b ───────────────────────────────────────┐ (all switches)
 range ─────► bias ──── vbn vbp vcn vcp (all amplifiers; half current when range = 1)
                                                                              │
 in ─(1 k, bench)─► resonator_in ── i1 ──────────────► resonator_out ─┬──► out ─ 2 pF (bench)
                    L1, C1, RS      ◄──── v2 ─────     C2, L2, RL     │
                    2 OTA + 2 buffers + Cc             2 OTA + 2 buffers + Cc (drawn)
 agnd (vdd/2 from the bench) ► every OTA's + input, every reference plate
```

## Results

Every row of the specification is met at the four locked corners and under mismatch, with
resonator_out extracted from its layout. Run E, `.ci/run` on a clean clone of commit 761758c with
an empty HOME (2026-12-22), ended SIGNOFF PASS on both configurations and caught every planted
fault. The stretch row `thd` is met and the stretch row `dynamic_range` is not. The datasheet,
`doc/datasheet.md`, has each row's figure at each corner with its source and run, the curves, the
power, the area and what is not met.

| row | limit | worst figure (run E) | source |
|---|---|---|---|
| fc_fast, fc_slow, and under mismatch | -1 to 1% | -0.061% (slow, mismatch sample) | transistors, resonator_out extracted |
| bw_fast | -8 to 8% | -0.82% (ss_cold) | transistors, resonator_out extracted |
| gain_fast | -1 to 1 dB | +0.27 dB (ss_cold) | transistors, resonator_out extracted |
| offset, mean -+ 3 sigma | -20 to 20 mV | -11.4 to +13.4 mV (10 samples) | transistors, resonator_out extracted |
| rejection | at least 28 dB | 32.80 dB (ss_cold) | model |
| model_agreement | -0.5 to 0.5% | +0.053% (ss_cold) | model against transistors |
| power_fast, power_slow (tt) | 8 mW, 4 mW | 6.11 mW, 3.20 mW | transistors, resonator_out extracted |
| thd (stretch) | at most -50 dBc | -75.8 dBc (ss_hot) | model |
| dynamic_range (stretch) | at least 60 dB | 46.5 dB (ff_cold), not met | estimate: .noise plus sampled kT/C |

![filter_fast at tt](doc/filter_fast_tt.png)

The fitted fourth-order response of the filter (filter_fast, tt, run E, resonator_out extracted;
`python3 -m truldi.plot` on the run's samples) beside the charge model of the same capacitor counts with ideal amplifiers
(truldi.design); the dotted lines mark clock/10 +- 100 kHz. `doc/filter_slow_tt.png` is the same for
the slow mode. The compensation at a gain of 100, the model's response at every corner and the
layout are among the datasheet's curves.

Truldi has no synthesised logic. The clock comes from outside at each mode's rate and `range` acts on
the bias alone, so the check's logic items (a self-checking bench, a reset test, the OpenROAD flow,
slack and a logic fault) have nothing to judge.

## Use

| target | what | time on this machine |
|---|---|---|
| `make test` | the check that CI runs (`.ci/run` calls it): Python packages, netlists, layout, pytest, `signoff run` on each configuration in `signoff/`, then `signoff/pending` | about 30 minutes on 8 cores (see below) |
| `make sim` | filter_fast at tt (drawn resonator_out) and a plot of its fitted response beside the charge model's, `build/filter_fast_tt.png` | 7 to 15 minutes |
| `make layout` | resonator_out drawn by `layout/resonator_out.tcl` into `build/layout`, with the extracted netlist that the benches simulate | under a minute |
| `make layout-plot` | `doc/resonator_out_layout.png` from the built GDS | seconds |
| `make recovery` | the whole filter started from the rails and after a burst, every corner, both modes (`doc/recovery.md`) | about 90 minutes on 8 cores |
| `make crossings` | each block's bench at the crossings of the ranges, then the filter at the one with the least margin (`doc/crossings.md`) | about 30 minutes |
| `make bwbudget` | filter_fast at tt on diagnostic copies for the bandwidth error budget (`doc/bandwidth_budget.md`) | about 20 minutes |
| `make compensation` | filter_fast at tt with and without the compensation (`doc/compensation.md`) | about 12 minutes |
| `make compensation-low-gain` | filter_fast at tt with every OTA loaded to a gain of about 100, with and without the compensation (`doc/compensation.md`) | about 12 minutes |
| `make compensation-plot` | the four fitted responses of the two runs above on one plot, `build/compensation_low_gain.png` | seconds |
| `make mode-change` | the whole filter at tt through a change to the slow mode and back (`doc/mode_change.md`) | about 40 minutes |
| `make curves` | the model's response in both modes at the four corners with the transistor fits of a signoff run marked, and the THD spectrum (`build/curves/`, the datasheet's curves) | a few minutes |

CI time: run E took 30 minutes on this 8-core machine with nothing else running (220 minutes of
CPU). The aim is 30 minutes. Most of the time goes to 32 runs of the whole filter (four corners and
ten mismatch samples in each mode, and the agreement bench's four), about 7 minutes of one core
each, since the drawn resonator_out is simulated as extracted (89 transistor instances, 783
capacitor units that each draw their own mismatch, and 532 parasitic capacitors). On a 2-core
machine the same CPU time needs at least 110 minutes, close to CI's 120-minute limit; that has not
been run.

Tools the project needs: `signoff` (the machine's sign-off command, installed with the machine),
ngspice, xschem, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib
and pytest (`make deps` installs the Python packages). `signoff`'s last line is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row not yet met and every part not yet built, with its reason.

## Set-up

A fresh machine needs the tools that come with it on the PATH (`signoff`, ngspice, xschem, Magic, make and
patch), Python 3 with pip, and the SKY130 kit. `PDK_ROOT` must name the folder that holds the kit,
so that `$PDK_ROOT/sky130A` exists (`/opt/pdk` on this machine). When it is unset or wrong,
`make netlist`, and with it every target that simulates or tests, stops with a message that says so.

```
export PDK_ROOT=/opt/pdk
make deps   # numpy, scipy, matplotlib and pytest at the pinned versions, with pip
make sim    # filter_fast at tt, 7 to 15 minutes of one core; plot in build/filter_fast_tt.png
make test   # the CI check (deps, netlists, pytest, signoff run, pending list)
```

`make sim` and `make test` run `make deps` themselves, so the three commands can be given in any
order. The plots in `doc/` are not overwritten by `make sim`; they stay those of the run that their
captions name.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `buffer`, `bias`, `clkgen`, `tgate` (sizes with their reasons in each) |
| `spice/` | hand-written levels: `resonator_in`, `resonator_out`, `truldi` |
| `layout/` | `resonator_out.tcl` (Magic), `extract.tcl` and `ports.py` (the extracted netlist the benches simulate), `plot.py` |
| `benches/` | ngspice decks: `filter_fast`, `filter_slow` (bodies `filter.inc`, `filter_dut.inc`), `resonator`, `ota_loop` (loads `ota_loads.inc`, generated), `buffer_loop`, `bias_startup`, `clkgen_check`, `tgate_check`, `model_blocks` (the model's block figures), `noise_amps` and `noise_parts` (the noise bench), `mode_change`, and the recovery decks (body `recovery.inc`) |
| `model/` | the real-number SystemVerilog model: `ota`, `integrator`, `resonator`, `truldi`, and the testbenches `truldi_tb`, `integrator_tb` |
| `truldi/` | Python: `design` (prototype, leapfrog, capacitor counts, charge model, compensation), `scnet` (charge-domain analysis), `fit` (pulse fit), `figures`, `loads`, `model`, `modelbench`, `blocks` and `capread` (the model and its benches), `noise`, `recovery`, `settle`, `window`, `runs`, `results`, `plot`, `curves`, `compare` |
| `signoff/` | `truldi.toml` (the whole filter) and `resonator_out.toml` (the drawn resonator), their locked limits copies, `pending` |
| `closing/` | configurations for the runs outside CI: `recovery.toml`, `crossings.toml`, `mode_change.toml`, `response.toml` |
| `tests/` | pytest; `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `blocks.md`, `model.md`, `noise.md`, `crossings.md`, `recovery.md`, `mode_change.md`, `bandwidth_budget.md`, `convergence.md`, `compensation.md`, plots |

## References

- G. Fischer, "Monolithic IF filter in SC technique", Bulletin SEV/VSE 76 (1985) no. 21 (in German):
  section 2.1 and Table I (LDI ladder synthesis), Fig. 7 (bilinear terminations), section 3.1,
  eq. 19 to 22 (amplifier errors), section 3.2 (finite-gain compensation).
- D. von Grünigen, "An introduction to switched-capacitor filters", Bulletin SEV/VSE 76 (1985) no. 7
  (in German).
