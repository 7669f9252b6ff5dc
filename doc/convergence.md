# Convergence test of the filter benches

The filter benches run with reltol = 1e-4, abstol = 1e-12, vntol = 1e-7, the KLU solver and
`.tran 5n` (a largest step of 5 ns), set in `benches/filter_dut.inc` and `benches/filter.inc`; the
recovery benches and the resonator benches of `signoff/resonator_out.toml` and
`signoff/resonator_in.toml` use the same. The tolerances were chosen by the test below (design
review R1): halving reltol and the step must move fc, bw and gain by under a tenth of their limits
(0.1%, 0.8%, 0.1 dB).

## The whole core extracted

With the top level drawn (`layout/truldi.tcl`), every whole-filter run simulates one flat
extraction of the whole core: both resonators, bias, clkgen and the top level's tracks
(`make layout-top`). The run below is `signoff sim signoff/truldi.toml filter_fast --corner tt
--samples 0` under `/usr/bin/time -v` on the layout of commit 82545e7 (2026-12-23, 00:55 to 01:00
UTC, with another worker's eight filter runs and two runs of ours on the machine). The baseline is
the same bench at tt on commit 6bd384c, with resonator_out alone extracted. Time points are the
rows of samples.txt after its header line; CPU seconds are the user and system time of the whole
`signoff sim`.

| run | tree | time points | CPU seconds (user + system) | fc_err_pct | bw_err_pct | gain_db | selectivity_db |
|---|---|---|---|---|---|---|---|
| baseline | 6bd384c, resonator_out extracted | 107 224 | 346 + 1.9 | | | | |
| whole core | 82545e7, the whole core extracted | 110 981 | 334.5 + 1.4 | 0.0286 | 1.115 | 0.087 | 32.67 |
| whole core, earlier drawing | a377e79 (no metal5 bridge on clk) | 111 314 | 373.9 + 1.6 | 0.0287 | 1.123 | 0.044 | 32.76 |

The whole-core run took 3% less CPU time than the baseline, with 3.5% more time points. The run on
the earlier drawing, whose top level differs only in clk's bridge and in resonator_out and clkgen
standing 0.4 um apart from where they are now, took 8% more; the difference between the two runs
is the machine's load and the solver's steps, not the circuit. Both stay within the budget of 10%
over the baseline. The baseline's figures are not in this table because they were not rerun here.

## Both resonators extracted

With resonator_in drawn, every whole-filter run simulates both resonators from their extracted
netlists. Its run time against the one with resonator_out alone extracted, both
`signoff sim signoff/truldi.toml filter_fast --corner tt --samples 0` (fast mode, nominal), run at
once on a copy of each tree (`git archive`) while one other filter run shared the machine
(2026-12-22, 23:14 to 23:19 UTC). CPU seconds are the user time of the whole `signoff sim`.

| run | tree | time points | CPU seconds | fc_err_pct | bw_err_pct | gain_db | selectivity_db |
|---|---|---|---|---|---|---|---|
| before | e2d81d1, resonator_out extracted | 107 223 | 304 | -0.0365 | -0.418 | 0.191 | 32.98 |
| after | 1fc1a66, both resonators extracted | 106 437 | 316 | -0.0003 | 0.929 | 0.066 | 32.71 |

The run takes 4% more CPU time with both resonators extracted. Every locked row's figure holds
at tt.

## Resonator benches: 220 clocks

The resonator benches of `signoff/resonator_out.toml` and `signoff/resonator_in.toml` fit one pole
pair, whose response (Q about 29, a decay of about 90 clocks) is well read before 400 clocks. Both
benches at tt, `signoff sim signoff/CONFIG.toml BENCH --corner tt` on the extracted layouts of
commits 2b4f30c (resonator_out) and 1fc1a66 (resonator_in), with 400 clocks and then 220, two runs
at once:

| bench | clocks | time points | CPU seconds | fc_err_pct | pole_err_pct |
|---|---|---|---|---|---|
| resonator (resonator_out) | 400 | 99 936 | 204 | 0.46169 | -0.01085 |
| resonator (resonator_out) | 220 | 54 939 | 106 | 0.46219 | -0.01036 |
| resonator_in | 400 | 100 722 | 204 | -0.54914 | -0.01362 |
| resonator_in | 220 | 55 348 | 115 | -0.54894 | -0.01341 |

220 clocks move fc and the pole by 0.0005% at most, so both benches run 220 clocks. 200 clocks give
199 samples, under the 200 that the fit needs (truldi.fit, MIN_SAMPLES); cutting the 400-clock
samples of resonator_out at 220 and 300 clocks read fc 0.0023% and 0.0015% from the whole run.

## Solver and step with resonator_out extracted

Once resonator_out was simulated as extracted, a filter run took 15 to 31 minutes of one core with
the machine full, so the solver and the step were tried again for run time. Each run is the deck
that `signoff sim signoff/truldi.toml filter_fast --corner tt` wrote on commit b4bfd22 (fast mode,
nominal, resonator_out extracted), rerun with plain ngspice 45 and signoff's start-up file, with only
the options named changed; `bypass=1` is ngspice's device bypass. Figures come from
`python3 -m truldi.fit --fclk 4.65e6 --in-phase p1 --out-phase p1` at that commit. The sparse
solver's run is run B of the README (commit 8b134d5, the same netlist). Wall times are with four to
ten runs sharing the 8 cores (2026-12-22, 06:10 to 07:20 UTC), so they compare only roughly; the
time points (rows of samples.txt) compare exactly.

| run | solver | reltol | step | other | time points | wall time | fc_err_pct | bw_err_pct | gain_db | offset_mv | fit residual |
|---|---|---|---|---|---|---|---|---|---|---|---|
| B (before) | sparse | 1e-4 | 2 ns | | 128 854 | 1424 s (eight at once) | -0.0339 | -0.544 | 0.178 | 0.2262 | 0.032% |
| K | KLU | 1e-4 | 2 ns | | 128 862 | 1054 s | -0.0339 | -0.529 | 0.191 | 0.2261 | 0.034% |
| **K5 (chosen)** | KLU | 1e-4 | 5 ns | | 107 221 | 1361 s (ten at once) | -0.0377 | -0.468 | 0.190 | 0.2259 | 0.035% |
| K10 | KLU | 1e-4 | 10 ns | trtol 20 | 68 122 | 586 s | -0.0166 | -0.882 | 0.186 | 0.2265 | 0.31% |
| R3 | KLU | 1e-3 | 2 ns | | 64 730 | 421 s | no figures | | | | 1.25% |
| R3K10 | KLU | 1e-3 | 10 ns | trtol 20 | 25 477 | 182 s | no figures | | | | 1.17% |
| BY | KLU | 1e-4 | 2 ns | bypass | 128 771 | 784 s | no figures | | | | 1.09% |
| BY5 | KLU | 1e-4 | 5 ns | bypass | 107 240 | 706 s | 0.0261 | -0.542 | 0.238 | 0.2330 | 0.34% |
| BYT | KLU | 1e-4 | 2 ns | bypass, trtol 15 | 107 019 | 671 s | 0.1165 | 0.162 | 0.250 | 0.2333 | 0.66% |
| BYG | KLU | 1e-4 | 2 ns | bypass, gear | 166 721 | 977 s | 0.0970 | -0.189 | 0.200 | 0.2378 | 0.62% |

KLU moves fc by 0.0000%, bw by 0.015% and gain by 0.013 dB from the sparse solver, and K5 moves them
by a further 0.004%, 0.06% and 0.001 dB, all far under a tenth of the limits, with the fit's residual
unchanged. On 30-clock runs started together, KLU took 97 s against the sparse solver's 131 s. Every
looser setting raised the residual of the fit ten to forty times: with reltol 1e-3 or device bypass
the fit refuses the run (residual over 1%), and the rest move fc by up to 0.15% and gain by up to
0.06 dB. The charge that the integrators carry from clock to clock is only as good as each step's
Newton solution, so reltol stays at 1e-4. A larger step than 5 ns was tried only with trtol raised
(K10), so its effect alone is not known.

Two probes on 30-clock runs showed where the time goes: dropping the 532 parasitic capacitors of the
extraction saved 8%, and merging the 783 capacitor units back into one instance a capacitor saved
nothing. The time goes into the transistors, at about 320 time points a clock, two thirds of them in
the 10 ns after each clock edge.

The resonator bench and the recovery benches took KLU and the 5 ns step from this test; they were
not tested on their own.

## Commit 2a7d5cd (one buffer on each virtual ground)

Run: `signoff sim signoff/truldi.toml filter_fast --corner tt --samples 0 --out build/h_fit/conv`
on commit 2a7d5cd (schematic, nominal, fast mode), then the deck that it wrote, rerun with plain
ngspice 45 under B and under F (`.option reltol=5e-5` and `.tran 1n`, nothing else changed). Both
reruns used signoff's start-up file (`SPICE_USERINIT_DIR` set to the run's `spice/` folder, so
`ngbehavior=hsa` as in the sign-off) and ran two at once, while other runs kept 5 to 7 of the
machine's 8 cores busy. Figures come from `python3 -m truldi.fit samples.txt --fclk 4.65e6
--in-phase p1 --out-phase p1` at commit 9558da6. That fit adds a drift term; the fit of 2a7d5cd
reads both runs within 0.0003% (fc, bw) and 0.0002 dB. Time points are the rows of `samples.txt`.

| run | reltol | step | time points | wall time | fc_err_pct | bw_err_pct | gain_db | selectivity_db | offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| **B (chosen)** | 1e-4 | 2 ns | 123 052 | 645 s | 0.0715 | 2.450 | 0.0610 | 32.462 | 0.319 |
| F (halved) | 5e-5 | 1 ns | 183 911 | 885 s | 0.0686 | 2.276 | 0.0782 | 32.466 | 0.318 |

From B to F, fc moves by 0.0030%, bw by 0.17% and gain by 0.017 dB, all under a tenth of their
limits. B's samples file is byte for byte that of the `signoff sim` run.

The circuit is the same in the later commits that split the bench body into
`benches/filter_dut.inc` and added the agnd source's share to `power_mw` (ee5a382), so the table
holds for them. The runs were not repeated there.

Run time: a filter run took 10.9 minutes of one core through `signoff sim` and 10.8 minutes with
plain ngspice (B) with the machine shared as above.

## Commit 9ef4637 (the earlier, shared compensation buffer)

These runs were made on the design of commit 9ef4637, whose compensation shared one buffer between
the two virtual grounds through two input switches, and recorded with commit fce2714, which did not
change the circuit. They do not describe the present design. The deck then still ended with an
unused power measure, and ran six at once on the 8-core machine, one thread each.

| run | reltol | step | time points | wall time | fc_err_pct | bw_err_pct | gain_db | selectivity_db | offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| D | 2e-4 | 2 ns | 106 145 | 307 s | 0.0348 | 2.346 | -0.0037 | 32.418 | -2.259 |
| E | 1e-4 | 5 ns | 100 472 | 311 s | 0.0284 | 2.347 | -0.0004 | 32.410 | -2.260 |
| **B (chosen)** | 1e-4 | 2 ns | 123 001 | 346 s | 0.0334 | 2.325 | -0.0073 | 32.412 | -2.260 |
| F (halved) | 5e-5 | 1 ns | 184 148 | 467 s | 0.0326 | 2.433 | -0.0116 | 32.414 | -2.261 |
| A | 1e-4 | 0.5 ns | 239 416 | 565 s | 0.0335 | 2.362 | -0.0062 | 32.421 | -2.260 |
| C | 5e-5 | 0.25 ns | 421 239 | 849 s | 0.0338 | 2.339 | -0.0094 | 32.427 | -2.261 |

From B to F, fc moved by 0.0008%, bw by 0.11% and gain by 0.004 dB. C, with a quarter of the step,
stayed within 0.015% of B on every figure. The first `signoff sim` run of that deck with a 0.5 ns
step read fc 0.0198%, bw 2.264% and gain -0.085 dB, within a tenth of the limits of all of the
above but further from them than A, its rerun with plain ngspice; the cause of that difference
was not looked for.

## Whole-filter benches: 300 clocks

The filter benches filter_fast and filter_slow ran 400 clocks. The pulse response decays with the
envelope's time constant of about 85 clocks, so after 300 clocks it is some 3% of its peak and the
fit has long since pinned the poles. We checked this on the 32 whole-filter runs of the CI run of
commit 6c121fb (both modes, four corners and ten mismatch samples each, the whole core extracted):
each run's samples.txt was cut at 300 clocks and fitted again with `--clocks 300`, against the fit
of the whole 400 clocks. The largest changes over the 32 runs were:

| figure | largest change | margin of the nearest run to its limit |
|---|---|---|
| fc_err_pct | 0.0038% | 0.93% |
| bw_err_pct | 0.14% | 6.4% |
| gain_db | 0.019 dB | 0.45 dB |
| selectivity_db | 0.046 dB | 4.6 dB |
| offset_mv | 0.0013 mV | 10.8 mV (3 sigma) |

These are of the size of the fit's own scatter (truldi/fit.py, "Noise"), so both benches now run
300 clocks, and power is averaged over the last 225. A whole-filter run costs a quarter less, which
pays for the prefilter in every run (architecture, "Beyond the specification", section 2).
