* filter_psrr: supply rejection of the whole filter, fast mode: a ripple of 10 mV at fripple on vdd, the
* input at agnd, 700 clocks. The samples' vin column is the supply, so truldi.tone reads the output's
* tone over the supply's, at the frequency onto which sampling folds fripple.
.param fclk = 4.65e6
.param rng = 0
.include filter_dut.inc
.param vripple = 10m
.param fripple = 465e3

vin ins 0 {vdd/2}

.ic v(xdut.xrin.vgl)={vdd/2} v(xdut.xrin.vgc)={vdd/2} v(xdut.xrout.vgl)={vdd/2} v(xdut.xrout.vgc)={vdd/2}
.ic v(xdut.i1)={vdd/2} v(xdut.xrin.c1o)={vdd/2} v(out)={vdd/2} v(xdut.xrout.l2o)={vdd/2}
.ic v(xdut.xrin.bol)={vdd/2} v(xdut.xrout.bol)={vdd/2} v(xdut.xrin.boc)={vdd/2} v(xdut.xrout.boc)={vdd/2}

.save v(vdd) v(out) v(agnd) v(xdut.p1) v(xdut.p2)
.tran 5n {700*tclk}

.control
set num_threads=1
optran 1 1 1 0 10u 0
run
if $#plots < 2
  echo "psrr bench: no transient"
  quit 1
end
let vin = v(vdd)
let vout = v(out)
let vagnd = v(agnd)
let vp1 = v(xdut.p1)
let vp2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata samples.txt vin vout vagnd vp1 vp2
quit 0
.endc
.end
