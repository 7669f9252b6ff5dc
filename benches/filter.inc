* filter.inc: the body of the whole-filter benches filter_fast and filter_slow (Truldi at transistor level).
* The including deck sets fclk (4.65 MHz or 2.325 MHz) and rng (0 or 1, the range pin).
* A one-clock pulse of 0.5 V above agnd enters through 1 kOhm after 16 clocks; the output drives 2 pF;
* 300 clocks (doc/convergence.md: the figures of 400-clock runs cut at 300 move by 0.02 dB and 0.14% at most). The post script (truldi.fit) reads samples.txt: input and output at the end of phase 1,
* where the input capacitor samples and the output integrator settles, and fits a fourth-order
* z-domain model (equation-error form). power_mw: mean supply power over the last 300 clocks, plus the
* agnd source's share: its mean current, sourced or sunk, times vdd, as an on-chip agnd buffer would draw it.
* Start (design review R1): .ic at agnd on every OTA output, virtual ground and buffer node (no uic),
* the clock low at t = 0 (phase 2 on), and the transient fallback of the operating point switched
* off (optran), so that a failed operating point is an error, not a transient one.
.include filter_dut.inc

* input: agnd, then +0.5 V for one clock from 16.25 clocks (it covers phase 1 of clock 16), 1 ns edges
vin ins 0 pwl(0 {vdd/2} {16.25*tclk} {vdd/2} {16.25*tclk+1n} {vdd/2+0.5} {17.25*tclk} {vdd/2+0.5} {17.25*tclk+1n} {vdd/2})

.ic v(xdut.xrin.vgl)={vdd/2} v(xdut.xrin.vgc)={vdd/2} v(xdut.xrout.vgl)={vdd/2} v(xdut.xrout.vgc)={vdd/2}
.ic v(xdut.i1)={vdd/2} v(xdut.xrin.c1o)={vdd/2} v(out)={vdd/2} v(xdut.xrout.l2o)={vdd/2}
.ic v(xdut.xrin.bol)={vdd/2} v(xdut.xrout.bol)={vdd/2} v(xdut.xrin.boc)={vdd/2} v(xdut.xrout.boc)={vdd/2}

.save v(in) v(xdut.ins) v(out) v(agnd) v(xdut.p1) v(xdut.p2) v(vdd) i(vdd) i(vag)
* largest step 5 ns: within the convergence test's bounds of 2 ns, a sixth fewer time points
.tran 5n {300*tclk}

.control
set num_threads=1
optran 1 1 1 0 10u 0
run
if $#plots < 2
  echo "filter bench: no transient"
  quit 1
end
let vin = v(in)
let vins = v(xdut.ins)
let vout = v(out)
let vagnd = v(agnd)
let vp1 = v(xdut.p1)
let vp2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata samples.txt vin vins vout vagnd vp1 vp2
* power: mean supply current over the last 225 of the 300 clocks, times the mean supply voltage
let tend = time[length(time)-1]
let tfrom = tend/4
* a failed meas keeps the old value: start each from a value that fails the check below
* (the supply source's current is negative while it delivers power)
let idd = 1
let vddm = 0
let iag = 1
meas tran idd avg i(vdd) from=$&tfrom to=$&tend > /dev/null
meas tran vddm avg v(vdd) from=$&tfrom to=$&tend > /dev/null
meas tran iag avg i(vag) from=$&tfrom to=$&tend > /dev/null
if idd >= 0 or vddm < 1 or iag = 1
  echo "filter bench: supply or agnd current not measured"
  quit 1
end
let pvdd = -idd*vddm*1000
let pag = abs(iag)*vddm*1000
let pw = pvdd + pag
echo "power_vdd_mw = $&pvdd"
echo "power_agnd_mw = $&pag"
echo "power_mw = $&pw"
quit 0
.endc
