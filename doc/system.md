# Using Truldi in a receiver

These runs answer what a system designer asks of the filter beyond its rows: the clock's duty
cycle, the analog ground's source, supply rejection, the largest input and the response to twice
the clock. They run outside CI (`make system`, closing/system.toml), one bench at a time through
`signoff sim`, on the extracted core. The agnd, duty-cycle and supply runs were first made on the
core before the prefilter was placed (commit d08500e, whole core extracted, 300-clock benches), and
made again with the drawn prefilter in the signal path (run Q: `signoff sim closing/system.toml`
on the build of run P, the CI run of commit 6df7e6b, 2026-12-23 from 12:37 UTC, the whole core and
the prefilter extracted). Each section gives both; the figures with the prefilter stand.

## Clock duty cycle

`filter_fast` ran with the clock high for a share D of each period (`--at duty=...`, every row
judged by `signoff sim`). The gain at the centre rises as D grows, because phase 2, in which the L
integrators transfer, shortens; it is the row that limits D.

| D | tt | ss_cold | ss_hot |
|---|---|---|---|
| 0.35 | | +0.19 dB | |
| 0.40 | +0.10 dB | +0.21 dB | +0.08 dB |
| 0.45 | | +0.35 dB | +0.16 dB |
| 0.50 (every CI run) | +0.09 dB | +0.55 dB | +0.23 dB |
| 0.525 | | +0.75 dB | |
| 0.55 | | +1.04 dB (gain_fast missed) | +0.51 dB |
| 0.60 | +0.12 dB | | +1.04 dB (gain_fast missed) |

Every other row holds in every one of these runs (fc within 0.17%, bandwidth within 2.1%,
selectivity at least 32.6 dB). The 50% figures are those of run F in the datasheet.
Runs: build/system/duty, duty2 and duty3 of commit d08500e (ss_hot at 0.35 and ff_cold were not run).

With the prefilter (run Q, `signoff sim closing/system.toml filter_fast --corner ss_cold --samples 0
--at duty=0.525,0.55`), at the corner that sets the upper bound:

| D | ss_cold |
|---|---|
| 0.50 (run P, CI) | +0.60 dB |
| 0.525 | +0.81 dB |
| 0.55 | +1.10 dB (gain_fast missed) |

fc stays within -0.15% and the bandwidth within -0.86%; selectivity is at least 33.1 dB. The
prefilter adds about 0.05 dB at each point and moves no bound: the clock must be high for 35% to
52.5% of its period at the worst corner (ss_cold). The lower bound, 35%, was not run again with the
prefilter; the gain falls as D falls, away from its limit.

## The analog ground's source

Every CI run drives agnd from an ideal vdd/2 through 10 Ohm with 1 nF to ground. The switches
dump signal-dependent charge into agnd, so its impedance at the clock and at the centre becomes
part of the filter.

| agnd source | gain | bandwidth error | fc error |
|---|---|---|---|
| 10 Ohm, 1 nF (the benches) | +0.09 dB | +1.1% | +0.03% |
| 100 Ohm, 1 nF | +0.03 dB | +2.1% | +0.04% |
| 1 kOhm, 1 nF | +0.45 dB | -0.66% | +0.16% |
| 10 Ohm, 100 pF | +0.06 dB | +1.1% | +0.03% |

At tt all of these meet every row, but 1 kOhm moves the gain by 0.36 dB, which would leave ss_cold
(+0.55 dB then) close to its limit. Its mean current is under 0.1 uA.
Runs: build/system/agnd and agnd_c of commit d08500e, tt.

With the prefilter (run Q, `filter_fast --corner tt --samples 0 --at ragnd=100,1000` and `--at
cagnd=100p`; the first line is run P's, the CI run):

| agnd source | gain | bandwidth error | fc error |
|---|---|---|---|
| 10 Ohm, 1 nF (the benches, run P) | +0.04 dB | +0.24% | +0.02% |
| 100 Ohm, 1 nF | -0.03 dB | +1.14% | +0.04% |
| 1 kOhm, 1 nF | +0.38 dB | -0.45% | +0.12% |
| 10 Ohm, 100 pF | +0.06 dB | -0.04% | +0.03% |

Every row holds at each of these points. 1 kOhm moves the gain by 0.35 dB from the benches' source,
which at ss_cold (+0.60 dB in run P) would leave about 0.05 dB to the row's limit (a sum, not run).
The agnd source must be at most 100 Ohm at the centre frequency, decoupled by at least 100 pF at
the pin.

## Supply rejection

A 10 mV ripple on vdd with the input at agnd (benches/filter_psrr.sp, 700 clocks, the last 250
samples fitted, `truldi.tone`):

| ripple | output | rejection |
|---|---|---|
| 465 kHz, the centre | 10.4 mV at 465 kHz | -0.35 dB (the ripple passes at full amplitude) |
| 4.185 MHz, the clock's image | 0.51 mV at 465 kHz | 25.9 dB |

Runs: build/system/psrr of commit d08500e, tt, the core without the prefilter.

With the prefilter (run Q, `signoff sim closing/system.toml psrr --corner tt --at
fripple=465e3,4.185e6`):

| ripple | output | rejection |
|---|---|---|
| 465 kHz, the centre | 8.33 mV at 465 kHz | 1.6 dB |
| 4.185 MHz, the clock's image | 0.66 mV at 465 kHz | 23.7 dB |

The filter is single-ended and its amplifiers reject the supply weakly, so a ripple at the centre
reaches the output almost as if it were signal. The supply must be clean in the band: at the
centre, a ripple at vdd gives about the same output as the same ripple at `in`. The prefilter's
amplifiers add a path of their own; the two paths partly cancel at the centre (1.6 dB against
-0.35 dB without the prefilter) and add at the image (23.7 dB against 25.9 dB). Only tt was run.

## The largest input

A tone at the centre at the pin, 700 clocks, the last 250 samples fitted with its harmonics 2 to 4
(`make system-thd`: `signoff sim closing/system.toml tone --corner tt --at ftone=465e3 --at
atone=0.2,0.3,0.4,0.5`, build/system/thd, commit ff4c823, the drawn core and prefilter extracted):

| input peak | output peak | centre gain | THD |
|---|---|---|---|
| 200 mV | 203 mV | +0.10 dB | 0.011% (-78.9 dBc) |
| 300 mV | 306 mV | +0.15 dB | 0.034% (-69.4 dBc) |
| 400 mV | 409 mV | +0.17 dB | 0.25% (-52.0 dBc) |
| 500 mV | 489 mV | -0.22 dB | 0.84% (-41.5 dBc) |

1% THD is reached at about 500 mV peak at the input, where the gain has started to compress. The
model's THD row (stretch, at most -50 dBc at 200 mV peak at the output) is met by the transistors
too at tt (-78.9 dBc).

## The input's load

`aaf_input` (benches/aaf_input.sp) drives the prefilter from an AC source and reads the current into
`in` at the centre (`signoff sim closing/system.toml aaf_input --corner tt,ss_cold,ss_hot,ff_cold
--at rng=0,1`, build/system/aaf_input on commit 72dbab5, the drawn prefilter extracted):

| corner | fast: abs(Z), phase | slow: abs(Z), phase |
|---|---|---|
| tt | 170 kOhm, -128 deg | 42 kOhm, -58 deg |
| ss_cold | 98 kOhm, -118 deg | 56 kOhm, -27 deg |
| ss_hot | 90 kOhm, -114 deg | 62 kOhm, -24 deg |
| ff_cold | 290 kOhm, -129 deg | 63 kOhm, -112 deg |

The DC current into `in` is under 10 pA. Near a Sallen-Key section's peak its input current leads
the voltage by more than 90 deg, so the real part of the input's admittance is negative there; a
source of a few kOhm sees either as a light load.
