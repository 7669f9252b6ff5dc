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

The table below is filled from `signoff run signoff/truldi.toml` (whole, all corners; see
"Results run" below). Source: **schematic** means the transistor netlists of the leaf cells
(xschem) with the hand-written levels above them and their estimated wire loads; nothing is drawn
yet, so no figure comes from an extracted layout. Rows on the model are pending (the model is not
built yet).

RESULTS_TABLE

## Use

- `make test`: the check that CI runs (`.ci/run` calls it). It netlists the leaf cells with xschem,
  runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
- `make sim`: the whole filter at tt in fast mode (`signoff sim ... filter_fast --corner tt`) and a
  plot of its fitted response beside the charge model's, `docs/filter_fast_tt.png`.
- `make compensation`: filter_fast at tt as built and on a copy with the compensation switches held
  open; the two results go to `docs/compensation.md`.

Tools the project needs: `signoff` (the machine's sign-off command, installed with the machine),
ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest
(`.ci/run` installs the Python packages). `signoff`'s last line is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row not yet met and every part not yet built, with its reason.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `buffer`, `bias`, `clkgen`, `tgate` (sizes with their reasons in each) |
| `spice/` | hand-written levels: `resonator_in`, `resonator_out`, `truldi` |
| `benches/` | ngspice decks: `filter_fast`, `filter_slow` (body `filter.inc`), `ota_loop`, `buffer_loop`, `bias_startup`, `clkgen_check`, `tgate_check` |
| `truldi/` | Python: `design` (prototype, leapfrog, capacitor counts, charge model, compensation), `scnet` (charge-domain analysis), `fit` (the filter benches' pulse fit), `figures`, `plot`, `compare` |
| `signoff/` | `truldi.toml` (cells, benches, faults, goals), `truldi.limits.toml` (locked copy), `pending` |
| `tests/` | pytest; `cases/` (inputs written here), `faults/` (planted faults) |
| `docs/` | `failures.md` (design failures, cause and fix), `review.md` (design review findings and what covers them), `convergence.md`, `compensation.md`, plots |

## References

- G. Fischer, "Monolithic IF filter in SC technique", Bulletin SEV/VSE 76 (1985) no. 21 (in German):
  section 2.1 and Table I (LDI ladder synthesis), Fig. 7 (bilinear terminations), section 3.1,
  eq. 19 to 22 (amplifier errors), section 3.2 (finite-gain compensation).
- D. von Grünigen, "An introduction to switched-capacitor filters", Bulletin SEV/VSE 76 (1985) no. 7
  (in German).
