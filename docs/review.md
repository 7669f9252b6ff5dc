# Truldi: review table

The findings R1 to R11 of the design review of the plan (design review, "Serious findings"), each with
the test or run of this project that covers it, and its state: covered (all that the finding's
"Shown by" asks exists and runs in `make test`), partly (some of it exists), or open (none of it
exists yet). What is not built yet is named as such; its rows and parts stand in `signoff/pending`.

| Finding | What it says | Test or run that covers it | State |
|---|---|---|---|
| R1 | The filter run starts from an undefined state and the pulse is too small to read over it: `.ic` at agnd, a 0.5 V pulse, an equation-error fit with its residual printed, no figures above 1% residual, offset from the last 100 clocks less the fitted response | tests/test_fit.py: start transient 100 times the response, `test_start_transient` (fc within 0.05%, offset within 0.1 mV) and `test_arrays_transient_offset`; stuck output, `test_stuck_output` and `test_no_response_arrays`; garbled file, `test_garbled_file` (11 cases, each must fail, a missing file among them); residual, `test_residual_over_limit` and `test_residual_known_answer`. The filter benches (`.ic`, pulse, 400 clocks) are not yet built; the convergence run is not yet recorded in `docs/` | partly |
| R2 | One-unit smallest capacitors fail the bandwidth or gain row: at least 3 units, a scale search per integrator, rounding budgets of centre 0.05%, bandwidth 1%, gain 0.1 dB | tests/test_design.py (being added): the design's integer counts against the rounding budgets. The test that the resonator netlists hold the design's counts: not yet built | open |
| R3 | 4 x clock is too little once Cc and the rest load the virtual ground: design target from eq. 19c with the full 1 + k at ss_hot, about 7 x clock | benches/ota_loop.sp prints `ugb_mhz` (and `ugb_slow_mhz`) at every corner through `signoff run`; the design module's required figure for each integrator beside it: not yet built | partly |
| R4 | Reference gm can't stay within 10% with a constant-gm bias: budget -15% / +20%, tt bandwidth 1.35 times the ss_hot target, phase margin checked at ff_cold | benches/ota_loop.sp at all four corners (row `ota_stability`: both feedback factors, transfer and hold with light and heavy load, both modes). The power rows (`power_fast`, `power_slow`) need the filter benches: not yet built | partly |
| R5 | The offset budget left out the buffer and the current sources, and the gains depend on Cc's orientation: sense L2, inject into C2; the design module reports every offset gain | tests/test_design.py (being added): known answer for the offset gains (uncompensated, L2 OTA gain 1, the others 0). The offset row under mismatch needs benches/filter_fast.sp: not yet built | open |
| R6 | 60 dB of dynamic range does not fit in 8 mW: the arithmetic stated, the stretch row planned as printed-unmet | The `noise` bench (estimate from .noise plus kT/C, with its breakdown per source): not yet built | open |
| R7 | `bias_startup` judged against each current's own final value passes a dead start-up, and range 1 is never shown | benches/bias_startup.sp: range 0 and range 1 copies both judged; each current against its design value from steady copies started by `.nodeset`; the run length printed when a current ends outside the 5% band or below half its design value; supply ramps of 1 us and 100 us from the row. Planted fault 2, tests/faults/bias_startup_gate_to_source.patch: with it, `bias_startup` prints the run length (41 us for the 1 us ramp, 140 us for the 100 us ramp at tt; `signoff sim signoff/truldi.toml bias_startup --corner tt` on a patched copy, schematic). Its `[[fault]]` entry is not yet in signoff/truldi.toml | partly |
| R8 | The range pin and the clock rate are two unrelated inputs: the datasheet states the pairing and the order of a change | The recorded mode-change run (a make target outside CI) and the datasheet's statement: not yet built | open |
| R9 | Planted fault 1 (one coupling capacitor doubled) is not caught: both couplings doubled, the design module asserting selectivity <= 26 dB at every corner | tests/test_design.py (being added): the assertion on the doubled couplings. Fault 1's patch and `[[fault]]` entry: not yet built | open |
| R10 | Numbers in the plan were off: rejection 36.4 / 32.3 dB from \|H(clock/10)\|, loaded Q 26.3; uncompensated at A = 100, f0 -1.3%, Q -34% | tests/test_design.py (being added): these figures as known answers. The definitions that the figures use (selectivity on the lesser side, gain at the centre rather than the maximum) are tested in tests/test_figures.py (`test_selectivity_lesser_side`, `test_gain_at_centre_not_maximum`) | open |
| R11 | The compensation's proof bound and its stability: f0 < 0.1% and Q < 1% for A >= 100 from exact charge equations with virtual-ground parasitics; stable for every A > 0 | tests/test_design.py (being added): known-answer cases of the bound and the stability. The recorded run that starts the filter with its OTAs at the rails: not yet built | open |
