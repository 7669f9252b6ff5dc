* recovery.inc: the body of the recovery benches (design review R14), Truldi at transistor level over
* nclk clocks: 800 from the rails, about ten of the filter's time constants (80 clocks), and 600 after
* the burst, whose peak is a fifth of a rail start's. The including deck sets fclk, rng, start and nclk:
*   start = 0: every OTA output starts near a rail (i1 and out at vdd - 0.1 V, c1o and l2o at 0.1 V),
*              virtual grounds and buffer outputs at agnd, no input;
*   start = 1: a quiet start at agnd, then a burst of 0.8 V peak at clock/10 through 1 kOhm for
*              20 clocks (two periods, from 16 clocks), then agnd.
* The post script (truldi.recovery) reads samples.txt as the filter benches write it.
.include filter_dut.inc

* the burst is two sines of one phase, the second starting two periods later with the opposite sign,
* so that the input returns to agnd exactly at the end of the burst
.param fsig = {fclk/10} vburst = {start*0.8}
vb0 inb0 0 {vdd/2}
vb1 inb1 inb0 sin(0 {vburst} {fsig} {16*tclk})
vb2 ins inb1 sin(0 {-vburst} {fsig} {36*tclk})

.ic v(xdut.xrin.vgl)={vdd/2} v(xdut.xrin.vgc)={vdd/2} v(xdut.xrout.vgl)={vdd/2} v(xdut.xrout.vgc)={vdd/2}
.ic v(xdut.i1)={start == 0 ? vdd-0.1 : vdd/2} v(xdut.xrin.c1o)={start == 0 ? 0.1 : vdd/2}
.ic v(out)={start == 0 ? vdd-0.1 : vdd/2} v(xdut.xrout.l2o)={start == 0 ? 0.1 : vdd/2}
.ic v(xdut.xrin.bol)={vdd/2} v(xdut.xrout.bol)={vdd/2} v(xdut.xrin.boc)={vdd/2} v(xdut.xrout.boc)={vdd/2}

* a source that only carries the clock period into the control section
vperiod period 0 {tclk}
rperiod period 0 1meg

.save v(period) v(in) v(out) v(agnd) v(xdut.p1) v(xdut.p2) v(xdut.i1) v(xdut.xrin.c1o) v(xdut.xrout.l2o)
.tran 5n {nclk*tclk}

.control
set num_threads=1
optran 1 1 1 0 10u 0
run
if $#plots < 2
  echo "recovery bench: no transient"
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
* every OTA output over the last 100 clocks: none may sit at a rail
let tend = time[length(time)-1]
* the last 100 clocks (parameters are not seen in the control section: the period comes from vperiod)
let tfrom = tend - 100*v(period)[0]
let vmin = 10
let vmax = -10
foreach node xdut.i1 xdut.xrin.c1o out xdut.xrout.l2o
  let lo = 10
  let hi = -10
  meas tran lo min v($node) from=$&tfrom to=$&tend > /dev/null
  meas tran hi max v($node) from=$&tfrom to=$&tend > /dev/null
  if lo < vmin
    let vmin = lo
  end
  if hi > vmax
    let vmax = hi
  end
end
if vmin > 9 or vmax < -9
  echo "recovery bench: OTA outputs not measured"
  quit 1
end
echo "ota_out_min_v = $&vmin"
echo "ota_out_max_v = $&vmax"
quit 0
.endc
