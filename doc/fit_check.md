# The pulse fit against tones

The whole-filter rows read the filter's response from a one-clock pulse, fitted by `truldi.fit`.
Here we check the fit against what a user would measure: tones at the centre and at the
selectivity points, 700 clocks long, each amplitude fitted over the last 250 samples by
`truldi.tone` (benches/filter_tone.sp, closing/system.toml). Both read the input and the output at
the same instant, just before phase 1 falls.

## The core on its own (before the prefilter)

Tones of 100 mV at the pin ran on the extracted core of commit d08500e (the circuit of the CI run
of commit 6c121fb, whose fits are in the second column), with
`signoff sim closing/system.toml tone --corner tt,ss_cold --at ftone=365e3,465e3,565e3`.
The fit is that CI run's filter_fast, its B/A read at each tone's frequency.

| corner | tone | fit (dB) | tone, 100 mV (dB) | tone, 20 mV (dB) |
|---|---|---|---|---|
| tt | 365 kHz | -36.715 | -36.693 | |
| tt | 465 kHz | +0.086 | +0.105 | +0.096 |
| tt | 565 kHz | -32.586 | -32.589 | |
| ss_cold | 365 kHz | -36.626 | -36.641 | |
| ss_cold | 465 kHz | +0.551 | +0.609 | +0.539 |
| ss_cold | 565 kHz | -32.622 | -32.632 | |

The selectivity (the lesser side) reads 32.67 dB from the fit and 32.69 dB from the tones at tt,
and 33.17 and 33.24 dB at ss_cold. At 100 mV the tones read the centre gain 0.02 dB (tt) and
0.06 dB (ss_cold) above the fit. The 20 mV tones (`--at atone=0.02`) read it 0.01 dB from the fit
at both corners, so the difference is the filter's own: its gain at the centre grows with the
signal, by 0.07 dB from 20 to 100 mV at ss_cold, while the pulse's response peaks at 9 mV. It is
not a bias of the fit, and the fit is left as it is. The tone's own reading carries about 0.02 dB
of uncertainty, since the filter's start has not quite died away after 450 clocks (the fit's
residual there is 0.2 to 0.3% of the input).

## Through the prefilter

With the prefilter in the signal path the fit takes the sampled `ins` as its input and multiplies
B/A by the prefilter's response from the same run (`truldi.fit.prefilter_response`, design review
R17). The tones, still at the pin `in`, ran on the drawn core and prefilter of commit ff4c823
(`make system-tones`, build/system/tones); the fit is filter_fast of the same tree (make test on
commit ff4c823, the chain's |B/A| |P| read at each tone's frequency).

| corner | tone | fit, the chain (dB) | tone, 100 mV (dB) |
|---|---|---|---|
| tt | 365 kHz | -36.116 | -36.055 |
| tt | 465 kHz | +0.037 | +0.074 |
| tt | 565 kHz | -31.913 | -31.916 |
| ss_cold | 365 kHz | -35.945 | -35.934 |
| ss_cold | 465 kHz | +0.597 | +0.674 |
| ss_cold | 565 kHz | -32.370 | -32.332 |

At tt the fitted chain and the tones agree within 0.04 dB at the centre and 0.06 dB at the
selectivity points, which includes the prefilter's droop of 0.064 dB at the centre. At ss_cold the
tone reads the centre 0.08 dB above the fit, the filter's growth with the signal seen above (0.07 dB
from 20 to 100 mV at ss_cold), and the selectivity points within 0.04 dB. A fit that
left the prefilter out would read the centre 0.064 dB high, and one that also divided by the
pulse's own spectrum 0.14 dB off again (tests/test_fit_prefilter.py shows both on a known chain).
