* truldi.fit input format: 300 clocks of a two-phase clock at 4.65 MHz and a one-clock 0.5 V pulse
* at clock 16, written the way the filter decks write samples.txt (tests/test_fit.py).
.param T=215.0537634n
vp1 vp1 0 PULSE(0 1.8 5n 1n 1n {T/2-11n} {T})
vp2 vp2 0 PULSE(0 1.8 {T/2+5n} 1n 1n {T/2-11n} {T})
vagnd vagnd 0 0.9
vsrc vin 0 PULSE(0.9 1.4 {16*T} 1n 1n {T-1n} {1000*T})
rout vin vout 1k
cout vout 0 10p
.control
set num_threads=1
tran 1n 64.52u
set wr_singlescale
set wr_vecnames
wrdata samples.txt vin vout vagnd vp1 vp2
.endc
.end
