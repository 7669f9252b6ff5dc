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

Source: **extracted** means that resonator_out, the drawn output resonator, is simulated as extracted
from its layout (Magic, capacitance only, fingers merged; `make layout`), while resonator_in, the
clock generator, the bias and the top level stay as their transistor netlists (xschem leaves and
hand-written levels) with estimated wire loads. No row is judged on the schematic of resonator_out
any more. Rows on the model are pending (the model is not built yet).

Run CI-2026-12-22: `.ci/run` on a clean clone of commit ef44f52 with `shared/` beside it and an empty
HOME, on this 8-core machine, 2026-12-22. Its `signoff run signoff/truldi.toml` ended (still running when this was written).
The table was made from that run's `build/signoff/truldi/spec/values.csv` by
`python3 -m truldi.results` (a generated table: its generator is truldi/results.py). Each corner
cell is that corner's worst figure against the limit; "-" is a corner the row runs at but the run
gave no figure for, blank a corner the row does not run at.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| fc_fast | -1 to 1 | % | -0.0431 | -0.0677 | -0.0496 | -0.0385 | layout |
| bw_fast | -8 to 8 | % | -0.675 | -0.984 | -0.481 | -0.617 | layout |
| gain_fast | -1 to 1 | dB | 0.188 | 0.312 | 0.204 | 0.176 | layout |
| power_fast | <= 8 | mW | 6.11 |  |  |  | layout |
| function | >= 28 | dB | 33.0 | 33.2 | 33.0 | 33.0 | layout |

(Provisional: the fast-mode corner runs of the CI run in progress, read from their logs; the
slow-mode and mismatch rows were still running when this was written.)

The drawn resonator alone (`signoff/resonator_out.toml`, the same run): DRC (KLayout and Magic) and
LVS pass, area 76,418 um2, and `resonator_fc` reads +0.313% (tt), +0.274% (ss_cold), +0.319% (ss_hot), +0.296% (ff_cold) (limit -1 to 1%, extracted).

![filter_fast at tt](doc/filter_fast_tt.png)

The fitted fourth-order response of the filter (filter_fast, tt, run CI-2026-12-22, resonator_out extracted)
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
| `make test` | the check that CI runs (`.ci/run` calls it): Python packages, netlists, layout, pytest, `signoff run` on each configuration in `signoff/`, then `signoff/pending` | about 90 minutes on 8 cores (see below) |
| `make sim` | filter_fast at tt (drawn resonator_out) and a plot of its fitted response beside the charge model's, `build/filter_fast_tt.png` | 7 to 15 minutes |
| `make layout` | resonator_out drawn by `layout/resonator_out.tcl` into `build/layout`, with its LVS schematic and its extracted netlist | under a minute |
| `make layout-plot` | `doc/resonator_out_layout.png` from the built GDS | seconds |
| `make recovery` | the whole filter started from the rails and after a burst, every corner, both modes (`doc/recovery.md`) | about 90 minutes on 8 cores |
| `make crossings` | each block's bench at the crossings of the ranges, then the filter at the one with the least margin (`doc/crossings.md`) | about 30 minutes |
| `make bwbudget` | filter_fast at tt on diagnostic copies for the bandwidth error budget (`doc/bandwidth_budget.md`) | about 20 minutes |
| `make compensation` | filter_fast at tt with and without the compensation (`doc/compensation.md`) | about 15 minutes |

CI time: `.ci/run` on a clean clone takes about 90 minutes on this 8-core machine, three times the
30-minute aim: 28 runs of the whole filter (four corners and ten mismatch samples, both modes), each
15 to 27 minutes of one core with eight at once, since the drawn resonator_out is simulated as
extracted (89 transistors and 783 capacitor units with 532 parasitic capacitors, against about 35
devices on its schematic). The schematic filter ran in 23 minutes. On a 2-core machine the same run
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
| `benches/` | ngspice decks: `filter_fast`, `filter_slow` (bodies `filter.inc`, `filter_dut.inc`), `resonator`, `ota_loop` (loads `ota_loads.inc`, generated), `buffer_loop`, `bias_startup`, `clkgen_check`, `tgate_check`, and the recovery decks (body `recovery.inc`) |
| `truldi/` | Python: `design` (prototype, leapfrog, capacitor counts, charge model, compensation), `scnet` (charge-domain analysis), `fit` (pulse fit), `figures`, `loads`, `recovery`, `runs`, `results`, `plot`, `compare` |
| `signoff/` | `truldi.toml` (the whole filter) and `resonator_out.toml` (the drawn resonator), their locked limits copies, `pending` |
| `closing/` | configurations for the runs outside CI: `recovery.toml`, `crossings.toml` |
| `tests/` | pytest; `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | `design_review.rst` (the review table), `failures.md`, `blocks.md`, `crossings.md`, `recovery.md`, `bandwidth_budget.md`, `convergence.md`, `compensation.md`, plots |

## References

- G. Fischer, "Monolithic IF filter in SC technique", Bulletin SEV/VSE 76 (1985) no. 21 (in German):
  section 2.1 and Table I (LDI ladder synthesis), Fig. 7 (bilinear terminations), section 3.1,
  eq. 19 to 22 (amplifier errors), section 3.2 (finite-gain compensation).
- D. von Grünigen, "An introduction to switched-capacitor filters", Bulletin SEV/VSE 76 (1985) no. 7
  (in German).
