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

Source: **layout** means that resonator_out, the drawn output resonator, is simulated as extracted
from its layout (Magic, capacitance only, the fingers of each device merged; `make layout`), while
resonator_in, the clock generator, the bias and the top level stay as their transistor netlists
(xschem leaves and hand-written levels) with estimated wire loads. **schematic** means the transistor
netlists alone. Rows on the model are pending (the model is not built yet).

The runs (2026-12-22, this 8-core machine):
- **Run A**: `.ci/run` on a clean clone of commit ef44f52, with `shared/` beside it and an empty
  HOME, started 02:10 UTC. Its `signoff run signoff/resonator_out.toml` ended SIGNOFF PASS. Its
  `signoff run signoff/truldi.toml` was stopped at 03:19 UTC, with every corner run and eight of
  the ten fast-mode mismatch samples done, because those samples showed that its extracted netlist
  gave each transistor the mismatch of a single finger (doc/failures.md, "Offset under mismatch").
  Its corner runs have no mismatch, so they stand; its mismatch samples are void.
- **Run B**: `signoff sim signoff/truldi.toml filter_fast --corner tt --samples 7` on the tree of
  commit 8b134d5, after the fix, started 03:19 UTC: tt and the first seven of the ten mismatch
  samples. It leaves out samples 8 to 10 and the slow mode; at tt it read fc -0.034%, bw -0.54%
  and gain +0.18 dB, against run A's -0.043%, -0.68% and +0.19 dB with the earlier netlist.

The table was typed from each run's post.log and run.log (`build/signoff/truldi/spec/` of run A,
`build/me/mm/spec/` of run B); the block rows are those of doc/blocks.md, from the schematic, since
those blocks are not drawn. "-" is a corner the row runs at but the run gave no figure for, blank a
corner the row does not run at.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | mismatch (tt) | source | run |
|---|---|---|---|---|---|---|---|---|---|
| fc_fast | -1 to 1 | % | -0.0431 | -0.0677 | -0.0496 | -0.0385 |  | layout | A |
| fc_slow | -1 to 1 | % | -0.0362 | -0.0502 | -0.0421 | -0.0428 |  | layout | A |
| fc_fast_mismatch | -1 to 1 | % | - | - | - | - | 7 of 10 samples: -0.063 to -0.0116 | layout | B |
| fc_slow_mismatch | -1 to 1 | % | - | - | - | - | not rerun since the fix (run A's samples void) | layout |  |
| bw_fast | -8 to 8 | % | -0.675 | -0.984 | -0.481 | -0.617 |  | layout | A |
| gain_fast | -1 to 1 | dB | 0.188 | 0.312 | 0.204 | 0.176 |  | layout | A |
| offset | -20 to 20 | mV | - | - | - | - | 7 of 10 samples: mean 0.445, sigma 4.64, mean -+ 3 sigma -13.5 to 14.4 | layout | B |
| rejection | >= 28 | dB | - | - | - | - |  | not measured |  |
| power_fast | <= 8 | mW | 6.11 |  |  |  |  | layout | A |
| power_slow | <= 4 | mW | 3.2 |  |  |  |  | layout | A |
| model_agreement | -0.5 to 0.5 | % | - | - | - | - |  | not measured |  |
| function_tt | >= 28 | dB | 33 |  |  |  |  | layout | A |
| function | >= 28 | dB | 33 | 33.2 | 33 | 33 |  | layout | A |
| ota_stability | >= 60 | deg | 69.5 | 70.4 | 71.6 | 67.8 |  | schematic | doc/blocks.md |
| buffer_stability | >= 60 | deg | 75.9 | 75.1 | 75.6 | 72.5 |  | schematic | doc/blocks.md |
| bias_startup | <= 10 | us | 0.02 | 0.185 | 0.0742 | 0 |  | schematic | doc/blocks.md |
| dynamic_range (stretch) | >= 60 | dB | - | - | - | - |  | not measured |  |
| thd (stretch) | <= -50 | dBc | - | - | - | - |  | not measured |  |

The drawn resonator alone (`signoff/resonator_out.toml`, run A): DRC (KLayout and Magic), LVS and
fault 3 pass, area 76,418 um2, and `resonator_fc` reads +0.313% (tt), +0.274% (ss_cold), +0.319%
(ss_hot) and +0.296% (ff_cold), within the -1 to 1% limit, extracted.

![filter_fast at tt](doc/filter_fast_tt.png)

The fitted fourth-order response of the filter (filter_fast, tt, run A, resonator_out extracted)
beside the charge model of the same capacitor counts with ideal amplifiers (truldi.design); the
dotted lines mark clock/10 +- 100 kHz. `doc/filter_slow_tt.png` is the same for the slow mode (its
marks at +- 50 kHz, the same share of the clock). The layout is in `doc/resonator_out_layout.png`.

Notes:
- Offset is the mean minus and plus three sigma over 10 mismatch samples at tt, as the row defines it.
- The mismatch rows (fc_fast_mismatch, fc_slow_mismatch, offset) use ten fixed-seed samples at tt.
  In the extracted resonator_out every capacitor unit and every device draws its own mismatch.
- rejection and model_agreement are pending: the real-number model is not built yet. The stretch rows
  dynamic_range and thd gate nothing and are not measured yet (no noise bench, no model).
- Block figures against the architecture's budgets: `doc/blocks.md`; the crossings of the ranges:
  `doc/crossings.md`; recovery from the rails and from a burst: `doc/recovery.md`; the bandwidth
  error at tt: `doc/bandwidth_budget.md`; design failures met on the way: `doc/failures.md`; the
  design review and what covers each finding: `doc/design_review.rst`.
- The compensation matters where the gain is low: in the charge model at A = 200 the filter's gain
  is within 0.04 dB with it and -1.9 dB without it, and each resonator's f0 within 0.1% and Q within
  1% from A = 200 (tests/test_design.py; model, not transistors). At tt the OTAs' gain is about 1800,
  where the uncompensated errors are small anyway; `doc/compensation.md` is a transistor comparison
  at tt on the earlier wiring, not rerun.

## Use

| target | what | time on this machine |
|---|---|---|
| `make test` | the check that CI runs (`.ci/run` calls it): Python packages, netlists, layout, pytest, `signoff run` on each configuration in `signoff/`, then `signoff/pending` | about 100 minutes on 8 cores (see below) |
| `make sim` | filter_fast at tt (drawn resonator_out) and a plot of its fitted response beside the charge model's, `build/filter_fast_tt.png` | 7 to 15 minutes |
| `make layout` | resonator_out drawn by `layout/resonator_out.tcl` into `build/layout`, with the extracted netlist that the benches simulate | under a minute |
| `make layout-plot` | `doc/resonator_out_layout.png` from the built GDS | seconds |
| `make recovery` | the whole filter started from the rails and after a burst, every corner, both modes (`doc/recovery.md`) | about 90 minutes on 8 cores |
| `make crossings` | each block's bench at the crossings of the ranges, then the filter at the one with the least margin (`doc/crossings.md`) | about 30 minutes |
| `make bwbudget` | filter_fast at tt on diagnostic copies for the bandwidth error budget (`doc/bandwidth_budget.md`) | about 20 minutes |
| `make compensation` | filter_fast at tt with and without the compensation (`doc/compensation.md`) | about 15 minutes |
| `make compensation-low-gain` | filter_fast at tt with every OTA loaded to a gain of about 100, with and without the compensation (`doc/compensation.md`) | about 15 minutes |
| `make compensation-plot` | the four fitted responses of the two runs above on one plot, `build/compensation_low_gain.png` | seconds |
| `make mode-change` | the whole filter at tt through a change to the slow mode and back (`doc/mode_change.md`) | about 60 minutes |
| `make curves` | the model's response in both modes at the four corners with the transistor fits of a signoff run marked, and the THD spectrum (`build/curves/`, the datasheet's curves) | a few minutes |

CI time: `.ci/run` on a clean clone takes an estimated 95 to 105 minutes on this 8-core machine,
over three times the 30-minute aim (run A was stopped after 69 minutes with 24 of its 32 filter and
resonator runs done): 28 runs of the whole filter (four corners and ten mismatch samples, both modes), each
15 to 27 minutes of one core with eight at once, since the drawn resonator_out is simulated as
extracted (89 transistor instances, 783 capacitor units that each draw their own mismatch, and 532
parasitic capacitors). The last CI with resonator_out on its schematic took 23.8 minutes. On a 2-core machine the same run
would take roughly four times as long and would pass CI's 120-minute limit; that has not been run.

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
