* filter_tone: the whole filter driven by a tone of atone (default 100 mV) at ftone, for the cross-check of
* the pulse fit and the largest input (closing/system.toml). rng 0 with fclk 4.65 MHz; 700 clocks;
* samples as filter.inc writes them.
.param fclk = 4.65e6
.param rng = 0
.param ftone = 465e3
.param atone = 0.1
.include filter_dut.inc

vin ins 0 sin({vdd/2} {atone} {ftone})

.ic v(xdut.xrin.vgl)={vdd/2} v(xdut.xrin.vgc)={vdd/2} v(xdut.xrout.vgl)={vdd/2} v(xdut.xrout.vgc)={vdd/2}
.ic v(xdut.i1)={vdd/2} v(xdut.xrin.c1o)={vdd/2} v(out)={vdd/2} v(xdut.xrout.l2o)={vdd/2}
.ic v(xdut.xrin.bol)={vdd/2} v(xdut.xrout.bol)={vdd/2} v(xdut.xrin.boc)={vdd/2} v(xdut.xrout.boc)={vdd/2}

.save v(in) v(out) v(agnd) v(xdut.p1) v(xdut.p2)
.tran 5n {700*tclk}

.control
set num_threads=1
optran 1 1 1 0 10u 0
run
if $#plots < 2
  echo "tone bench: no transient"
  quit 1
end
let vin = v(in)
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
