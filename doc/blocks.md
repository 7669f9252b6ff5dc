# Block figures against the architecture's budgets

Source: schematic (xschem leaf cells, ngspice, the kit's corner models). Runs:
- ota_loop, buffer_loop, bias_startup: the whole `signoff run signoff/truldi.toml` of 2026-12-21
  (run R1 of README.md), each bench at its row's corners; figures read from each run's run.log.
- clkgen_check, tgate_check: `signoff sim signoff/truldi.toml clkgen_check tgate_check --corner
  tt,ss_cold,ss_hot,ff_cold --out build/blocks` (no row of the specification uses them, so
  `signoff run` does not run them; these budgets are not gated by CI).

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C), ss_hot (ss, 1.7 V, 85 C), ff_cold (ff, 1.9 V, -20 C).

## OTA (ota_loop)
| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| worst phase margin, six cases (deg) | >= 60 | 71.9 | 72.5 | 73.6 | 70.6 |
| unity-gain bandwidth, transfer load, fast (MHz) | >= 37 (design module, C1 in hold) at ss_hot | 45.8 | 39.1 | 38.4 | 53.7 |
| unity-gain bandwidth, slow (MHz) | >= 18.4 | 26.2 | 22.5 | 22.2 | 30.6 |
| worst open-loop gain, output at agnd and +-0.3 V (dB) | >= 40 | 65.0 | 67.2 | 49.1 | 68.1 |
| supply current, fast / slow (uA) | about 400 / 200 | 391 / 197 | 287 / 145 | 380 / 192 | 410 / 206 |
| input noise at 465 kHz (nV/rtHz) | - | 13.8 | 13.2 | 15.4 | 12.7 |

## Compensation buffer (buffer_loop; load: Cc 271 units and 2.6 pF through switches)
| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| phase margin, fast / slow, worst of the loop cases (deg) | >= 60 | 78.2 / 71.4 | 78.0 / 71.4 | 78.4 / 71.6 | 78.3 / 71.7 |
| 0.1% settling of a 5 mV step, fast / slow (ns) | <= 80 / 170 | 35.4 / 50.3 | 78.6 / 99.3 | 64.1 / 85.5 | 18.9 / 28.0 |
| gain error, fast / slow (%) | <= 0.7 | 0.26 / 0.26 | 0.27 / 0.28 | 0.32 / 0.29 | 0.23 / 0.24 |
| systematic offset, fast / slow (mV) | within 1.5 | 0.05 / 0.35 | -0.26 / -0.07 | -0.07 / 0.26 | 0.18 / 0.47 |
| input capacitance (fF) | <= 60 | 52.3 | 54.7 | 56.0 | 51.3 |
| supply current, fast / slow (uA) | <= 300 / 150 | 283 / 148 | 216 / 115 | 270 / 145 | 297 / 154 |

The fast settling at ss_cold, 78.6 ns against 80 ns, is the thinnest margin of the blocks.

## Bias (bias_startup)
| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| start-up, 1 us ramp (us) | <= 10 | 0.02 | 0.18 | 0.07 | 0 |
| start-up, 100 us ramp (us) | <= 10 | 0 | 0 | 0 | 0 |

0 means every current was already within 5% of its design value when the supply reached 95%.

## Clock generator (clkgen_check, 4.65 MHz, load: 24 tgates and 0.2 pF on each line)
| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| non-overlap, both gaps (ns) | >= 2 (ff_cold), <= 8 (ss_cold) | 3.91 | 4.85 | 5.00 | 3.03 |
| worst 10-90% edge (ns) | <= 2 | 0.87 | 1.07 | 1.02 | 0.75 |
| skew between p and pb (ns) | - | 0.042 | 0.048 | 0.073 | 0.036 |

## Transmission gate (tgate_check)
| figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| on-resistance at agnd -0.3 V to agnd +0.3 V (Ohm) | <= 1500 at agnd, ss_cold | 236 to 980 | 262 to 1220 | 340 to 1292 | 169 to 731 |
| time constant with 2 pF (ns) | <= 4.4 (a third of the C1 OTA's closed-loop 13 ns at ss_hot) | 0.88 | 2.29 | 1.75 | 0.47 |
| charge injection on 2 pF at agnd (mV) | well under 3 | -0.25 | -0.93 | -0.27 | -0.09 |
