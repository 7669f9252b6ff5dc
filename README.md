# Truldi

Truldi is a fourth-order switched-capacitor IF channel filter in SKY130 (sky130A, 1.8 V devices) for
the receiver of a wearable health-monitor radio. It is a bandpass centred at one tenth of its clock:
465 kHz with a 30 kHz -3 dB bandwidth from a 4.65 MHz clock, or, with `range` high and a 2.325 MHz
clock, 232.5 kHz and 15 kHz with every amplifier's bias halved. Supply 1.7 to 1.9 V, -20 to 85 C,
single-ended, output into 2 pF.

The response is a doubly terminated 0.1 dB Chebyshev ladder (second-order lowpass prototype,
unequal terminations) transformed to a bandpass and built as a leapfrog of stray-insensitive
lossless discrete integrators with bilinear terminations. Each of its two resonators carries
finite-gain compensation: one extra unity-gain buffer, one capacitor Cc and its four switches make
the resonator's pole frequency and Q insensitive to the amplifiers' gain, so that single-stage
folded-cascode OTAs suffice. `truldi/design.py` describes the compensation and how it was derived.

```
 clk ───────► clkgen ── p1 p1b p2 p2b ───────────────────────────────────────┐ (all switches)
 range ─────► bias ──── vbn vbp vcn vcp (all amplifiers; half current when range = 1)
                                                                              │
 in ─(1 k, bench)─► resonator_in ── i1 ──────────────► resonator_out ─┬──► out ─ 2 pF (bench)
                    L1, C1, RS      ◄──── v2 ─────     C2, L2, RL     │
                    2 OTA + buffer + Cc                2 OTA + buffer + Cc
 agnd (vdd/2 from the bench) ► every OTA's + input, every reference plate
```

## Results

Source: **schematic** means the transistor netlists of the leaf cells (xschem) with the
hand-written levels above them and their estimated wire loads; nothing is drawn yet, so no figure
comes from an extracted layout. Rows on the model are pending (the model is not built yet).

Run R1: the whole `signoff run signoff/truldi.toml` of 2026-12-21 on commit e45553f (8 cores,
29.4 minutes; each filter run took 6 to 8.5 minutes of one core
with eight runs at once). Its verdict was SIGNOFF FAIL only for what was not yet listed in
`signoff/pending` then (the two stretch rows, which need no pending row, and goals that signoff could
not judge); every transistor row was met. The table was made from that run's
`build/signoff/truldi/spec/values.csv` by `python3 -m truldi.results` (a generated table: its
generator is truldi/results.py). Each corner cell is that corner's worst figure against the limit;
"-" is a corner the row runs at but the run gave no figure for, blank a corner the row does not run at.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | mismatch (tt) | source | run |
|---|---|---|---|---|---|---|---|---|---|
| fc_fast | -1 to 1 | % | 0.0754 | 0.121 | 0.108 | 0.123 |  | schematic | R1 |
| fc_slow | -1 to 1 | % | 0.0762 | 0.0223 | 0.0435 | 0.134 |  | schematic | R1 |
| fc_fast_mismatch | -1 to 1 | % | - | - | - | - | 10 samples: mean 0.0689, sigma 0.011, 0.0561 to 0.0853 | schematic | R1 |
| fc_slow_mismatch | -1 to 1 | % | - | - | - | - | 10 samples: mean 0.0706, sigma 0.0106, 0.0566 to 0.0895 | schematic | R1 |
| bw_fast | -8 to 8 | % | 2.33 | 1.29 | 2.02 | 2.8 |  | schematic | R1 |
| gain_fast | -1 to 1 | dB | 0.0994 | 0.456 | 0.0671 | 0.08 |  | schematic | R1 |
| offset | -20 to 20 | mV | - | - | - | - | 3sigma of 10 samples, mean -+ 3 sigma: -8.47 to 9.61 | schematic | R1 |
| rejection | >= 28 | dB | - | - | - | - |  | not measured |  |
| power_fast | <= 8 | mW | 3.96 |  |  |  |  | schematic | R1 |
| power_slow | <= 4 | mW | 2.07 |  |  |  |  | schematic | R1 |
| model_agreement | -0.5 to 0.5 | % | - | - | - | - |  | not measured |  |
| function_tt | >= 28 | dB | 32.5 |  |  |  |  | schematic | R1 |
| function | >= 28 | dB | 32.5 | 32.9 | 32.5 | 32.3 |  | schematic | R1 |
| ota_stability | >= 60 | deg | 71.9 | 72.5 | 73.6 | 70.6 |  | schematic | R1 |
| buffer_stability | >= 60 | deg | 71.4 | 71.4 | 71.6 | 71.7 |  | schematic | R1 |
| bias_startup | <= 10 | us | 0.02 | 0.185 | 0.0742 | 0 |  | schematic | R1 |
| dynamic_range (stretch) | >= 60 | dB | - | - | - | - |  | not measured |  |
| thd (stretch) | <= -50 | dBc | - | - | - | - |  | not measured |  |

![filter_fast at tt](doc/filter_fast_tt.png)

The fitted fourth-order response of the transistor filter (filter_fast, tt, run R1, schematic) beside
the charge model of the same capacitor counts with ideal amplifiers (truldi.design); the dotted lines
mark clock/10 +- 100 kHz. `doc/filter_slow_tt.png` is the same for the slow mode (its marks at
+- 50 kHz, the same share of the clock).

Notes:
- Offset is the mean minus and plus three sigma over 10 mismatch samples at tt, as the row defines it.
- The mismatch rows (fc_fast_mismatch, fc_slow_mismatch, offset) use ten fixed-seed samples at tt.
- rejection and model_agreement are pending: the real-number model is not built yet. The stretch rows
  dynamic_range and thd gate nothing and are not measured yet (no noise bench, no model).
- Block figures against the architecture's budgets: `doc/blocks.md`. Design failures met on the way:
  `doc/failures.md`.
- The compensation shown at tt (`make compensation`, `doc/compensation.md`): with the switches held
  open the tt filter reads fc +0.02%, bw +2.44%, gain -0.05 dB against +0.08%, +2.33%, +0.10 dB as
  built. At tt the OTAs' gain is about 1800 (65 dB, ota_loop), where the uncompensated errors are
  small anyway. The compensation matters where the gain is low: in the charge model at A = 100 the
  filter's gain is -3.9 dB without it and -0.1 dB with it, and each resonator's Q -35% without it and
  within 1% with it (tests/test_design.py; model, not transistors). A transistor run at low OTA gain
  is not recorded yet.

## Use

- `make test`: the check that CI runs (`.ci/run` calls it). It netlists the leaf cells with xschem,
  runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
- `make sim`: the whole filter at tt in fast mode (`signoff sim ... filter_fast --corner tt`) and a
  plot of its fitted response beside the charge model's, `doc/filter_fast_tt.png`.
- `make compensation`: filter_fast at tt as built and on a copy with the compensation switches held
  open; the two results go to `doc/compensation.md`.

CI time: `.ci/run` on a clean clone (with `shared/` beside it, empty HOME) took 23.8 minutes on this
8-core machine and ended SIGNOFF OPEN; the whole `signoff run` inside it took 22.8 minutes (28 filter
runs of 6 to 8.5 minutes of one core each, eight at once). On a 2-core machine the same work would
take roughly three times as long; that has not been run.

Tools the project needs: `signoff` (the machine's sign-off command, installed with the machine),
ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest
(`.ci/run` installs the Python packages). `signoff`'s last line is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row not yet met and every part not yet built, with its reason.

## Set-up

A fresh machine needs the tools that come with it on the PATH (`signoff`, ngspice, xschem, make and
patch), Python 3 with pip, and the SKY130 kit. `PDK_ROOT` must name the folder that holds the kit,
so that `$PDK_ROOT/sky130A` exists (`/opt/pdk` on this machine). When it is unset or wrong,
`make netlist`, and with it every target that simulates or tests, stops with a message that says so.

```
export PDK_ROOT=/opt/pdk
make deps   # numpy, scipy, matplotlib and pytest at the pinned versions, with pip
make sim    # filter_fast at tt, 7 to 11 minutes of one core; plot in build/filter_fast_tt.png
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
| `benches/` | ngspice decks: `filter_fast`, `filter_slow` (body `filter.inc`), `ota_loop`, `buffer_loop`, `bias_startup`, `clkgen_check`, `tgate_check` |
| `truldi/` | Python: `design` (prototype, leapfrog, capacitor counts, charge model, compensation), `scnet` (charge-domain analysis), `fit` (the filter benches' pulse fit), `figures`, `plot`, `compare` |
| `signoff/` | `truldi.toml` (cells, benches, faults, goals), `truldi.limits.toml` (locked copy), `pending` |
| `tests/` | pytest; `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | `failures.md` (design failures, cause and fix), `review.md` (design review findings and what covers them), `convergence.md`, `compensation.md`, plots |

## References

- G. Fischer, "Monolithic IF filter in SC technique", Bulletin SEV/VSE 76 (1985) no. 21 (in German):
  section 2.1 and Table I (LDI ladder synthesis), Fig. 7 (bilinear terminations), section 3.1,
  eq. 19 to 22 (amplifier errors), section 3.2 (finite-gain compensation).
- D. von Grünigen, "An introduction to switched-capacitor filters", Bulletin SEV/VSE 76 (1985) no. 7
  (in German).
