Truldi design review table
==========================

The findings of the design review of the plan (R1 to R11), of the built filter (R12 to R16), of the
plan beyond the specification (R17 to R21), of the drawn output resonator (R22 to R26) and of the
datasheet (R27), each with its failing case, its severity, the fix or the reason for none, the test
or run that covers it, and its state. *Covered* means that every test or run the finding asks for
exists and was run; *partly* that some of it exists; *open* that none does yet. Items not built
stand in ``signoff/pending``.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix or reason for none", "Test or run", "State"
   :widths: 4, 24, 6, 26, 32, 6

   "R1", "The filter run starts from an undefined state; a 100 mV pulse gives 1.8 mV at the output, near the solver's error", "serious", "``.ic`` at agnd on every OTA output, virtual ground and buffer output (no ``uic``), clock low at t = 0, ``optran`` so that a failed operating point is an error; a 0.5 V pulse; an iterated equation-error fit with its residual printed, no figures above 1%", "benches/filter.inc and filter_dut.inc; tests/test_fit.py (start transient 100 times the response, stuck output, garbled file, residual); doc/convergence.md (rerun on commit 2a7d5cd)", "covered"
   "R2", "Capacitors of one unit miss the bandwidth or gain row after rounding", "serious", "At least 3 units; a scale search per integrator; rounding budgets of centre 0.05%, bandwidth 1%, gain 0.1 dB, and the ripple within 0.1 dB of the prototype's (""Passband ripple""); both resonators redrawn to the search's counts", "tests/test_design.py ``test_units_meet_rounding_budgets`` (0.001%, -0.38%, 0.083 dB), ``test_drawn_counts_meet_the_ripple_budget`` (0.076 dB), ``test_drawn_counts_follow_the_ratios``, ``test_netlists_hold_the_design_counts``", "covered"
   "R3", "4 x clock is too little once Cc and the rest load the virtual ground (1.7% settling error at ss_hot)", "serious", "Design target from eq. 19c with the full 1 + k and the usable phase time; ota_loop loaded by the design module's own figures for each integrator", "truldi/design.py ``required_bandwidth`` and ``test_required_bandwidth`` (largest need 34.7 MHz, C1 in its hold phase); benches/ota_loads.inc written by truldi/loads.py (tests/test_loads.py checks it); ota_loop at every corner prints each case's unity-gain frequency beside its need", "covered"
   "R4", "A constant-gm bias cannot hold gm within 10% over the corners", "serious", "gm budget -15% / +20%; OTA sized for 1.35 times the ss_hot target; phase margin checked at ff_cold", "ota_loop at every corner (row ota_stability), doc/blocks.md; power rows at tt", "covered"
   "R5", "The offset budget left out the buffer and depends on Cc's orientation", "serious", "Sense L2 and inject into C2; every offset gain reported", "tests/test_design.py ``test_offset_gains_uncompensated`` (L2 OTA at 1, others 0) and ``test_offset_gains_compensated`` (L2 OTA 1.41, C2 buffer 1.40, L2 buffer 0.41); the offset row under mismatch", "covered"
   "R6", "60 dB of dynamic range does not fit in 8 mW (about 52 dB from kT/C)", "serious", "The arithmetic stated; the stretch row planned as printed and unmet", "The ``noise`` bench (``truldi/noise.py``, row dynamic_range, stretch), doc/noise.md: 46.5 to 49.0 dB over the four corners, an estimate from .noise plus sampled kT/C (kT/C alone 305 uV at tt, about 53 dB; the amplifiers' folded white noise is the larger part); printed and unmet, with its analysis in the datasheet", "covered"
   "R7", "``bias_startup`` judged against each current's final value passes a dead start-up; range 1 never shown", "serious", "Each current judged against its design value; the run length printed when a current ends low; both ranges, both ramps", "benches/bias_startup.sp; planted fault 2 (tests/faults/bias_startup_gate_to_source.patch) fails ``spec:bias_startup``", "covered"
   "R8", "Range pin and clock rate are two unrelated inputs", "serious", "The datasheet states the pairing and the order of a change", "``make mode-change`` (doc/mode_change.md): at tt, the core and prefilter extracted (run MC2, commit 6eb218b), both changes in the stated order settle within 210 clocks of their first event (amplitude within 1%, mean within 1 mV), against the 400 of the decision; before the prefilter, 37 clocks (run MC1); doc/datasheet.md, section ""Modes and their pairing with the clock"". Corners and the other order not run", "covered"
   "R9", "Fault 1 with one coupling capacitor doubled is not caught (28.25 dB)", "serious", "Both coupling capacitors doubled; the design module asserts at most 26 dB", "tests/test_design.py ``test_both_couplings_doubled_are_caught``; the ``[[fault]]`` tests/faults/couplings_doubled.patch in signoff/truldi.toml (fails ``spec:rejection``; caught in run E of doc/datasheet.md with 23.43 to 23.44 dB at the four corners) and tests/test_model.py ``test_doubled_couplings_fail_rejection``", "covered"
   "R10", "Numbers in the plan were off", "serious", "Figures recomputed from \|H(clock/10)\| and the charge model", "tests/test_design.py ``test_loaded_q``, ``test_trimmed_ideal_edges_and_rejection``, ``test_uncompensated_errors_at_a100``", "covered"
   "R11", "The compensation's bound and its stability for every A > 0", "serious", "Exact charge equations with the virtual-ground parasitics; a buffer on each virtual ground (see R13, R14)", "tests/test_design.py ``test_compensated_resonator`` (bound from A = 200; A = 100 and 150 listed misses), ``test_stable_for_every_positive_gain`` (met since the rewiring), ``test_stable_with_any_set_of_saturated_otas``; recovery runs in doc/recovery.md", "covered"
   "R12", "The buffer's settling was judged on a 5 mV input step; the real event, c12's bottom plate swinging 0.3 V, left 63 uV on Cc at ss_cold and +0.46 dB of gain", "serious", "Buffer tail 44 units (0.436 mA at tt), pair W 90 L 0.35; every switch on a buffer output and each of Cc's four switches is two tgates in parallel", "buffer_loop judges the kick at every corner in both modes: 0.93 uV across Cc at the end of the phase at ss_cold fast, settled to 5 uV in 82.9 of 97.5 ns (doc/blocks.md); filter_fast at ss_cold +0.15 dB against +0.13 dB at tt (schematic, before Cc's switches were doubled), +0.31 dB against +0.19 dB with resonator_out extracted (run A of the README), against +0.46 and +0.10 dB in the review", "covered"
   "R13", "The switched buffer input is a loss that Cc cannot cancel; the module counted only the buffer's gate", "serious", "One buffer on each virtual ground, no switched input; each buffer's gate counted on its virtual ground", "tests/test_design.py ``test_compensated_resonator``: f0 within 0.1% and Q within 1% from A = 200 (stated in the test); at A = 100 f0 -0.16%, Q +1.6% (listed misses)", "covered"
   "R14", "With one C-integrator OTA saturated the charge model had a growing mode (z = 1.047)", "serious", "One buffer on each virtual ground; Cc searched again (248 and 194 units)", "tests/test_design.py ``test_stable_with_any_set_of_saturated_otas``; ``make recovery`` (doc/recovery.md) on the drawn core with the prefilter (run R2, commit 6eb218b): the rail start recovers at every corner in both modes (time constant 1.00 to 1.09 times the filter's own, ends within 0.08 mV of the filter's offset); after a 0.8 V burst the output decays with 0.87 to 1.08 times the filter's own time constant at every corner in both modes. Run R1, before the prefilter: 1.05 to 1.12 and 0.96 to 1.01", "covered"
   "R15", "About 1.5% of the tt bandwidth error was unexplained", "moderate", "Budget found with runs on copies (doc/bandwidth_budget.md)", "``make bwbudget`` with the diagnostic patches tests/cases/bw_*.patch; doc/bandwidth_budget.md", "covered"
   "R16", "The pulse fit accepted a short run; its tolerances came from one noise seed; a slow transient biased the gain", "moderate", "The run length checked against the bench's clock count; scatter stated over 80 noise runs; a drift term models the slow transient", "tests/test_fit.py: cut file at 240 of 400 clocks fails, scatter tests (gain over 0.1 dB in 13 of 80 runs: a listed miss, caused by the pulse's position at clock 16), drift cases", "covered"
   "R17", "The pulse fit would read the prefilter's droop and the pulse's own spectrum as a gain loss", "serious", "The fit takes the sampled ``ins`` as its input, so B/A stays the fourth-order switched-capacitor filter, and the chain's figures take the prefilter's response from the same run: the transform of the samples of ``ins`` over that of the continuous pulse at ``in`` (``truldi.fit.prefilter_response``). fc, bandwidth, gain and selectivity are the chain's; B/A's own gain and the prefilter's are printed beside them", "tests/test_fit_prefilter.py: a fourth-order lowpass at 1.25 fc (-0.67 dB at fc) ahead of a known sampled filter, the chain's gain within 0.005 dB, B/A's and the prefilter's apart, a flat input and a misnamed column fail; every whole-filter row of run H (doc/datasheet.md) reads through the prefilter; doc/fit_check.md (the fit against tones at tt and ss_cold)", "covered"
   "R18", "A prefilter cutoff of 1.8 fc moves its droop at fc by 0.31 dB from tt to ss_hot", "moderate", "Nominal cutoff about 1.9 fc (880 kHz fast, 440 kHz slow); with the kit's spread (RC 0.71 to 1.37 with 3 x 3 um units) a Butterworth response at 1.9 fc still moved 0.28 dB, so the prefilter is a Chebyshev response of 0.02 dB ripple to 1.45 fc, -3 dB near 2 fc (doc/aaf.md, doc/failures.md)", "tests/test_aaf.py (both responses over the spread); rows ``aaf_alias`` and ``aaf_gain`` at the four corners in both modes on the drawn prefilter (signoff/truldi.toml and signoff/aaf.toml, run H of doc/datasheet.md): the worst image 49.6 dB down (ff_cold, slow) and the gain at fc within -0.003 to +0.102 dB of tt; every locked row holds with the prefilter in the signal path (run H)", "covered"
   "R19", "The CPU time does not fit a 2-core machine", "serious", "A budget of 240 CPU-minutes for the whole of ``.ci/run``, which prints its own CPU time; resonator benches at 220 clocks; every addition states its share", "``.ci/cpu_time.sh`` (tests/test_ci_cpu_time.py): the CI run of commit 52ae19a took 225 CPU-minutes and 33 minutes on 8 cores; the CI shares table of the README; doc/convergence.md (whole-filter run at tt before and after the drawn core, time points and CPU seconds; resonator benches at 400 and 220 clocks)", "covered"
   "R20", "A 20 us wake-up cannot be met: the filter's envelope time constant forbids it", "serious", "Limits of 70 us fast and 130 us slow from the envelope", "Comes with power-down, which is not built", "open"
   "R21", "The prefilter's noise must be folded over every band k fclk +- fc, not read in 30 kHz", "moderate", "The noise bench runs .noise of the prefilter at ``ins`` (benches/noise_aaf.sp) and folds its density from every band k fclk +- (fc +- 15 kHz) up to 10 GHz through the input branch's response (``truldi.noise.prefilter_psd``); the figure is labelled an estimate and its share is the row ``aaf_noise`` (at most 10%)", "tests/test_noise.py (a flat density folds 21 copies, a late bump on either side is summed past, a zero density fails); row ``aaf_noise`` at the four corners (run H of doc/datasheet.md): 0.29 to 0.57% of the output noise power; at tt the prefilter's density at ins is 112 nV/rtHz at the centre, every band past k = 18 adds under 1% and the band itself is 31% of the sum, 33 uV of the filter's 543 uV", "covered"
   "R22", "The drawn routing broke the stray-insensitive switching: 41 fF from top plates and virtual grounds to bottom plates and outputs moved resonator_out's pole by -0.165%", "serious", "Top plates and virtual grounds leave the array on the left, bottom plates and outputs on the right; in the blocks' channel the two groups sit behind vss tracks; a metal4 vss grid around every top plate and metal3 vss lines at the edges of the top-plate channels", "doc/couplings.md (``make couplings``, layout/couplings.py with tests/test_couplings.py): 0.37 fF in resonator_out and 0.44 fF in resonator_in (from 41 fF); the rows ``resonator_pole`` and ``resonator_in_pole`` (see R23)", "covered"
   "R23", "The drawn resonator's row against clock/10 cannot tell a layout error from a good layout", "moderate", "The resonator benches also print the pole's error against the design module's pole for that resonator's counts (``truldi.fit --design``), judged within 0.1% at every corner as the project's own rows", "tests/test_fit.py (pole against the design); rows ``resonator_pole`` (signoff/resonator_out.toml) and ``resonator_in_pole`` (signoff/resonator_in.toml) at the four corners: -0.077 to +0.005% (resonator_out) and -0.016 to +0.010% (resonator_in), the CI run of commit 52ae19a, extracted", "covered"
   "R24", "The undrawn half's estimated loads and the design constants were far from the drawn ones (virtual grounds 708 fF against 60 fF)", "moderate", "resonator_in drawn; ``truldi.extracted`` writes ``truldi/parasitics.py`` from both extractions (``make parasitics-check`` fails when it is not the build's); the design module's virtual-ground parasitic is 0.22 to 0.28 Ck by integrator (was 0.12), ota_loop's loads take the extracted output and bottom-plate wiring, and Cc is searched again: 266 and 207 units (were 248 and 194), both arrays redrawn; on the wiring of the ripple's redraw the search returns the drawn 266 and 213 units", "tests/test_extracted.py, tests/test_loads.py; tests/test_design.py at A = 100, 150, 200: f0 within 0.1% and Q within 1% from A = 200 (listed misses: A = 150 for resonator_out, Q +1.03%; resonator_in at A = 100 with the buffer's gain error, Q +1.26% against 1.2%); the design's bandwidth need rises to 37.8 MHz (8.1 times the clock, a listed miss of ``test_required_bandwidth_within_eight_clocks``) and ota_loop's slowest case asks 31.0 MHz against the OTA's 31.1 MHz at tt (ota_loop on commit ac65197; 26.2 MHz at ss_hot with the earlier loads, commit a6d25fb), which stands in ``signoff/pending``; the filter rows hold at every corner (the CI run of commit 52ae19a: gain +0.55 dB at ss_cold is the nearest its limit)", "covered"
   "R25", "Merging fingers gave the OTA's tail nodes about three times their junction area", "low", "layout/ports.py takes each finger's drain and source from Magic's ``.ext``; layout/junctions.py checks every node's totals after each extraction in ``make layout``", "tests/test_ports.py, tests/test_junctions.py (a small generated case); ``make layout`` runs layout/junctions.py on both resonators", "covered"
   "R26", "The build read none of Magic's warnings; the pins sat behind clock lines; bcc ran between both outputs", "low", "layout/magic_log.py reads every Magic log against layout/magic_warnings.txt (each accepted warning with its reason) and fails on any other; antenna rules by Magic's antennacheck on every drawn block (``make layout-rules``, in ``make test``); pins on the blocks' edges; bcc beside vss, away from both outputs", "tests/test_magic_log.py, tests/test_rules.py (a planted antenna case); bcc to v2 24 fF and to l2o 26 fF (doc/failures.md); density is not judged on a block and stands in ``signoff/pending``", "covered"
   "R27", "The datasheet's gains are small-signal; at ss_cold, clock high 52.5%, three 100 mV tones take the centre gain past +1 dB", "moderate", "Stated in the datasheet: Results, Largest input, Clock duty cycle", "None: documents only; no bench runs the three-tone case", "covered"
