* filter_dut.inc: Truldi at transistor level with its supply, analog ground, clock, range pin and load,
* shared by the filter benches (filter.inc) and the recovery benches (recovery.inc). The including deck
* sets fclk and rng and drives the node ins (the input source; it reaches in through 1 kOhm).
.param tclk = {1/fclk}
.include ../spice/aaf.sp
.include ../spice/resonator_in.sp
.include ../spice/resonator_out.sp
.include ../spice/truldi.sp
* KLU: fc, bw and gain move by less than halving the tolerances moves them, and a run takes about a quarter
* less time than with the default sparse solver. Every looser setting tried spoils the fit
* (doc/convergence.md).
.option num_threads=1 klu
.option reltol=1e-4 abstol=1e-12 vntol=1e-7

* the system designer's runs outside CI set these (doc/system.md): supply ripple, the agnd source,
* the clock's duty cycle (its high share)
.param vripple = 0
.param fripple = 465e3
.param ragnd = 10
.param cagnd = 1n
.param duty = 0.5

vdd vdd 0 sin({vdd} {vripple} {fripple})
* analog ground at half the supply through a real source impedance, decoupled
vag agns 0 {vdd/2}
rag agns agnd {ragnd}
cag agnd 0 {cagnd}
* clock: 1 ns edges through 50 Ohm, low at t = 0
vclk clks 0 pulse(0 {vdd} {tclk*(1-duty)} 1n 1n {tclk*duty-1n} {tclk})
rclk clks clk 50
* range through 1 kOhm
vrng rngs 0 {rng*vdd}
rrng rngs range 1k
rin ins in 1k

xdut in out clk range agnd vdd 0 truldi
cload out 0 2p
