# Truldi: review table

The findings R1 to R11 of the design review of the plan (design review, "Serious findings"), each with
the test or run of this project that covers it, and its state: covered (all that the finding's
"Shown by" asks exists and runs in `make test`), partly (some of it exists), or open (none of it
exists yet). What is not built yet is named as such; its rows and parts stand in `signoff/pending`.

| Finding | What it says | Test or run that covers it | State |
|---|---|---|---|
| R1 | The filter run starts from an undefined state and the pulse is too small to read over it: `.ic` at agnd, a 0.5 V pulse, an equation-error fit with its residual printed, no figures above 1% residual, offset from the last 100 clocks less the fitted response | benches/filter.inc (body of filter_fast and filter_slow): `.ic` at agnd on every OTA output, virtual ground and buffer node, no `uic`, clock low at t = 0, ngspice's transient fallback of the operating point switched off (`optran`), a one-clock 0.5 V pulse through 1 kOhm after 16 clocks, 400 clocks, 2 pF load. truldi/fit.py (post script): iterated equation-error fit, residual printed, no figures over 1%. tests/test_fit.py: start transient 100 times the response (`test_start_transient`, `test_arrays_transient_offset`), stuck output (`test_stuck_output`, `test_no_response_arrays`), garbled and missing files (`test_garbled_file`), residual (`test_residual_over_limit`, `test_residual_known_answer`). Convergence test recorded in doc/convergence.md | covered |
| R2 | One-unit smallest capacitors fail the bandwidth or gain row: at least 3 units, a scale search per integrator, rounding budgets of centre 0.05%, bandwidth 1%, gain 0.1 dB | truldi/design.py `unit_design` (coordinate search of a scale per integrator, Ck 126 to 176 units, no capacitor under 3 units); tests/test_design.py `test_units_meet_rounding_budgets` (centre 0.003%, bandwidth 0.79%, gain 0.08 dB), `test_units_follow_the_ratios`, `test_netlists_hold_the_design_counts` (spice/resonator_*.sp against truldi.design.UNITS) | covered |
| R3 | 4 x clock is too little once Cc and the rest load the virtual ground: design target from eq. 19c with the full 1 + k at ss_hot, about 7 x clock | truldi/design.py `required_bandwidth` (eq. 19c, full 1 + k in every phase in which an OTA settles; the C1 OTA in its hold phase, where Cc enters, needs the most: about 37 MHz at 4.65 MHz); tests/test_design.py `test_required_bandwidth`. benches/ota_loop.sp prints `ugb_mhz` and `ugb_slow_mhz` at every corner (38.4 MHz fast at ss_hot). The whole-filter benches include the settling: filter_fast at ss_hot and ss_cold showed the buffer's settling as the limit (doc/failures.md). ota_loop's loads are still the architecture's estimates, not the design module's per-integrator figures | partly |
| R4 | Reference gm can't stay within 10% with a constant-gm bias: budget -15% / +20%, tt bandwidth 1.35 times the ss_hot target, phase margin checked at ff_cold | benches/ota_loop.sp at all four corners (row `ota_stability`: transfer and hold with light and heavy load, both modes); the power rows `power_fast` and `power_slow` from the filter benches at tt | covered |
| R5 | The offset budget left out the buffer and the current sources, and the gains depend on Cc's orientation: sense L2, inject into C2; the design module reports every offset gain | truldi/design.py `offset_gains`; tests/test_design.py `test_offset_gains_uncompensated` (known answer: the L2 OTA at gain 1, the others 0) and `test_offset_gains_compensated` (with the shared buffer the L2 OTA reaches the output at about 1.6 and the output resonator's buffer at about 2.1: the orientation senses L2 and injects into C2, but the resting input capacitors add the buffer's offset). The offset row under mismatch: filter_fast, 10 samples at tt | covered |
| R6 | 60 dB of dynamic range does not fit in 8 mW: the arithmetic stated, the stretch row planned as printed-unmet | The `noise` bench (estimate from .noise plus kT/C, with its breakdown per source): not yet built | open |
| R7 | `bias_startup` judged against each current's own final value passes a dead start-up, and range 1 is never shown | benches/bias_startup.sp: range 0 and range 1 copies both judged; each current against its design value from steady copies started by `.nodeset`; the run length printed when a current ends outside the 5% band or below half its design value; supply ramps of 1 us and 100 us from the row. Planted fault 2, tests/faults/bias_startup_gate_to_source.patch, in signoff/truldi.toml's `[[fault]]`: with it, `bias_startup` prints the run length (41 us for the 1 us ramp, 140 us for the 100 us ramp at tt) | covered |
| R8 | The range pin and the clock rate are two unrelated inputs: the datasheet states the pairing and the order of a change | The recorded mode-change run (a make target outside CI) and the datasheet's statement: not yet built | open |
| R9 | Planted fault 1 (one coupling capacitor doubled) is not caught: both couplings doubled, the design module asserting selectivity <= 26 dB at every corner | tests/test_design.py `test_both_couplings_doubled_are_caught` (both doubled: at most 26 dB for A = 100, 300 and 10^4; one alone: over 26 dB). Fault 1's patch and `[[fault]]` entry come with the model bench: not yet built (signoff/pending) | partly |
| R10 | Numbers in the plan were off: rejection 36.4 / 32.3 dB from \|H(clock/10)\|, loaded Q 26.3; uncompensated at A = 100, f0 -1.3%, Q -34% | tests/test_design.py: `test_loaded_q` (26.3), `test_trimmed_ideal_edges_and_rejection` (the trimmed charge model gives 36.7 / 32.6 dB, within 0.4 dB of the review's figures), `test_uncompensated_errors_at_a100` (f0 -1.33% and -1.35%, Q -35% and -36%). tests/test_figures.py: the definitions (`test_selectivity_lesser_side`, `test_gain_at_centre_not_maximum`) | covered |
| R11 | The compensation's proof bound and its stability: f0 < 0.1% and Q < 1% for A >= 100 from exact charge equations with virtual-ground parasitics; stable for every A > 0 | tests/test_design.py `test_compensated_resonator` (both resonators, A = 100 to 10^5, with the virtual-ground parasitic, unity-gain buffer: met), `test_compensated_resonator_real_buffer` (with the buffer's measured gain, Q within 1.2% at A = 100, 1% from A = 150), `test_stable_from_a_tenth_up`; `test_stable_for_every_positive_gain` is a listed miss (xfail): below A of about 0.03 the compensation's charge path between the two virtual grounds has a growing mode. The recorded run from OTAs at the rails: not yet built (signoff/pending) | partly |
