# Block figures against their budgets

Every figure here comes from the schematic (xschem leaf cells netlisted by `make netlist`, ngspice,
the kit's corner models, estimated wire loads). Each bench ran once at the four locked corners with
`signoff sim signoff/truldi.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold -j 2`:

| run (`--out`) | benches | tree |
|---|---|---|
| build/h_blocks/corners | ota_loop, buffer_loop, bias_startup | commit 9b89ad0 |
| build/h_blocks/corners_tgate | tgate_check | commit 6db37ac |
| build/h_blocks/corners_clkgen | clkgen_check | commit be47a25 |
| build/me/blocks2 | tgate_check, bias_startup, clkgen_check (Cc's switches doubled) | commit d80525e |

The clock generator ran after commit 5fc9bb7, which made its output drivers three times as wide.
The leaf cells are the same at all three commits apart from that change. The tables were typed
from each run's `run.log`, in the order in which the bench prints its figures (fast mode, then slow).
(`python3 -m truldi.runs` reads such logs since commit d80525e.)

Only ota_stability, buffer_stability and bias_startup are rows of the specification. The other
budgets come from the benches' headers and the sizing reasons in the cells, and `signoff run` does
not judge them. Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, R and C high), ss_hot
(ss, 1.7 V, 85 C, R and C high), ff_cold (ff, 1.9 V, -20 C, R and C low).

## OTA (ota_loop)

Loads come from the design module (`benches/ota_loads.inc`): tr is L1 transferring, ha is L2
holding (the lightest load), hb is C2 holding with Cc on its virtual ground (the slowest case).

| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| phase margin, least of tr, ha, hb, fast / slow (deg) | >= 60 (ota_stability) | 69.5 / 71.0 | 70.4 / 70.9 | 71.6 / 72.8 | 67.8 / 69.5 |
| open-loop unity-gain frequency, hb load, fast (MHz) | >= 28.9 (design module), >= 18.6 (4 x clock) | 39.2 | 33.6 | 33.0 | 45.8 |
| open-loop unity-gain frequency, hb load, slow (MHz) | >= 13.8 (design module), >= 9.3 (4 x clock) | 22.5 | 19.4 | 19.1 | 26.1 |
| loop-gain crossover (closed-loop bandwidth), hb, fast (MHz) | - | 14.9 | 12.8 | 12.6 | 17.4 |
| worst open-loop gain, output at agnd and agnd +-0.3 V (dB) | >= 40 (A >= 100) | 65.0 | 67.2 | 49.1 | 68.1 |
| supply current, fast / slow (uA) | about 400 / 200 | 391 / 197 | 287 / 145 | 380 / 192 | 410 / 206 |
| input noise at 465 kHz (nV/rtHz) | - | 13.9 | 13.3 | 15.5 | 12.8 |

The least phase margin is always the ha case. The tr and hb cases keep 85 to 88 deg. The lowest
gain, 49.1 dB at ss_hot, is read with the output at agnd - 0.3 V.

## Compensation buffer (buffer_loop)

Loads are those of resonator_in, Cc of 248 units and the resting input capacitors, through two tgates
on the output side. The kick case is the one of design review R12. The usable phase is half a clock
less 10 ns, which is 97.5 ns fast and 205 ns slow.

| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| phase margin, least of p1, p2, open, fast / slow (deg) | >= 60 (buffer_stability) | 80.4 / 75.9 | 84.0 / 75.1 | 84.5 / 75.6 | 75.7 / 72.5 |
| kick, Cc's error at the end of the usable phase, worse mode (uV) | about 5 | 0.0004 | 0.93 | 0.043 | 0.0005 |
| kick, settling of Cc to 5 uV, fast / slow (ns) | <= 97.5 / 205 | 33.2 / 43.9 | 82.9 / 100.2 | 66.4 / 83.8 | 22.5 / 30.2 |
| kick, peak on the output, fast / slow (mV) | - | 53.2 / 62.8 | 40.2 / 52.4 | 45.5 / 56.7 | 59.0 / 66.8 |
| gain error, fast / slow (%) | <= 0.7 | 0.27 / 0.27 | 0.28 / 0.28 | 0.35 / 0.31 | 0.23 / 0.24 |
| systematic offset, fast / slow (mV) | within +-1.5 | 0.03 / 0.33 | -0.28 / -0.08 | -0.10 / 0.24 | 0.16 / 0.46 |
| input capacitance, fast / slow (fF) | <= 60 | 51.2 / 50.0 | 53.8 / 50.9 | 55.8 / 50.9 | 50.1 / 50.0 |
| supply current, fast / slow (uA) | <= 450 fast at tt | 436 / 229 | 332 / 177 | 413 / 223 | 459 / 237 |

The kick rows are from build/me/bl (commit d80525e plus Cc's doubled switches in the bench), run
after all four of Cc's switches were doubled; with its bottom-plate switch to agnd single, the first
run read 11.2 uV and 107.3 ns at ss_cold fast. The other rows are the same in both runs.

## Bias (bias_startup)

| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| start-up, 1 us ramp (us) | <= 10 (bias_startup) | 0.02 | 0.18 | 0.07 | 0 |
| start-up, 100 us ramp (us) | <= 10 (bias_startup) | 0 | 0 | 0 | 0 |

A 0 means that every current was already within 5% of its design value when the supply reached 95%.

## Clock generator (clkgen_check)

At 4.65 MHz, each phase line carries the tgate gates that hang on it in resonator_in and
resonator_out (31 on p1 and p1b, 30 on p2 and p2b since Cc's switches were doubled) plus the 0.2 pF
wire estimate of the top level. Run build/me/blocks2.

| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| non-overlap, p1 falling to p2 rising / p2 falling to p1 rising (ns) | >= 2 (ff_cold), <= 8 (ss_cold) | 3.66 / 3.67 | 4.51 / 4.52 | 4.69 / 4.69 | 2.82 / 2.82 |
| worst 10-90% edge (ns) | <= 2 | 0.34 | 0.40 | 0.42 | 0.29 |
| worst skew between p and pb (ns) | well under the non-overlap | 0.096 | 0.165 | 0.150 | 0.026 |

## Transmission gate (tgate_check)

The time constant and the injection are taken on the largest capacitor that one tgate switches. The
first run (build/h_blocks/corners_tgate) charged Cc of resonator_in (248 units, 4.92 pF, plus 227 fF
of bottom-plate wire) through one gate, as xscc_b and xscc_c then were. The switch budget is a third
of the slowest integrator's closed-loop time constant at the same corner, 1/(3 x 2 pi x the hb
bandwidth of ota_loop, fast). Cc's single switches missed it at both slow corners, as design review
R12 had found with the earlier 271-unit Cc. All four of Cc's switches are now two gates in parallel in
both resonators, so a gate's largest load is 124 units (c43 of resonator_out with its 108 fF of wire,
or half of Cc); the second run (build/me/blocks2) charges that.

| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| on-resistance at agnd / agnd + 0.3 V / agnd - 0.3 V (Ohm) | <= 1500 at agnd | 454 / 980 / 236 | 1126 / 1220 / 262 | 820 / 1292 / 340 | 269 / 731 / 169 |
| time constant on Cc, one gate (first run, ns) | <= 3.56 / 4.16 / 4.23 / 3.05 | 2.25 | **6.15** | **4.70** | 1.14 |
| time constant on 124 units, one gate (second run, ns) | <= 3.56 / 4.16 / 4.23 / 3.05 | 1.12 | 3.08 | 2.35 | 0.57 |
| charge injection, second run (mV) | well under 3 | -0.19 | -0.69 | -0.20 | -0.07 |

Every switch now meets the budget at every corner.
