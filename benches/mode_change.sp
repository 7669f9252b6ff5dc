* mode_change: the whole Truldi filter at transistor level through a change to slow mode and back (design review R8)
* Sequence, in clocks of the rate in force:
*   600 fast clocks, while the tone builds up (the filter's time constant is about 80 clocks, and the
*   charge model leaves 0.1% of ringing at clock 550);
*   to slow: the clock is lowered to 2.325 MHz at a clock edge, range is set 20 clocks later;
*   510 slow clocks from the clock change, then to fast: range is cleared, the clock is raised 20
*   clocks later at a clock edge; 510 fast clocks from there. 1640 clocks in all.
* The input is a tone of 150 mV peak at clock/10 through 1 kOhm (about 150 mV peak at the output),
* whose phase runs on through every change, so that the sampled input stays one sequence.
* The post script (truldi.settle) reads samples.txt: the filter benches' columns and the range pin.
.param fclk = 4.65e6
.param rng = 0
.include filter_dut.inc

.param tfast = {1/fclk} tslow = {2/fclk}
.param nstart = 600 nslow = 510 nend = 510 nwait = 20 ain = 0.15
.param t_down = {nstart*tfast}
.param t_set = {t_down + nwait*tslow}
.param t_clear = {t_down + nslow*tslow}
.param t_up = {t_clear + nwait*tslow}
.param t_end = {t_up + nend*tfast}

* the tone; the control section restarts it at each change of rate, at a zero crossing
vin ins 0 sin({vdd/2} {ain} {fclk/10} 0 0 0)

.ic v(xdut.xrin.vgl)={vdd/2} v(xdut.xrin.vgc)={vdd/2} v(xdut.xrout.vgl)={vdd/2} v(xdut.xrout.vgc)={vdd/2}
.ic v(xdut.i1)={vdd/2} v(xdut.xrin.c1o)={vdd/2} v(out)={vdd/2} v(xdut.xrout.l2o)={vdd/2}
.ic v(xdut.xrin.bol)={vdd/2} v(xdut.xrout.bol)={vdd/2} v(xdut.xrin.boc)={vdd/2} v(xdut.xrout.boc)={vdd/2}

.csparam vddv={vdd} ain_v={ain} tfast_v={tfast} tslow_v={tslow}
.csparam t_down_v={t_down} t_set_v={t_set} t_clear_v={t_clear} t_up_v={t_up} t_end_v={t_end}

.save v(in) v(out) v(agnd) v(xdut.p1) v(xdut.p2) v(range)
* largest step 5 ns, as in the filter benches
.tran 5n {t_end}

.control
set num_threads=1
optran 1 1 1 0 10u 0
let bad = 0
let vag = vddv/2
let vhi = vddv

* Each action waits for a stop 20 ns after its time. ngspice may end a pause on a time point that
* did not converge, so a stop anywhere from the action's time to a quarter period after it is taken.
* A rate change is due at a clock edge: the old clock is then low for the rest of its half period,
* and the new pulse starts half a period after the edge, so that the clock stays low across it.
let ta = t_down_v + 20n
stop when time > $&ta
run
let tnow = time[length(time)-1]
echo "mode_change: stop for t_down at $&tnow s"
if tnow < t_down_v or tnow > t_down_v + tfast_v/4
  let bad = 1
end
let td = t_down_v + tslow_v/2
let pw = tslow_v/2 - 1n
let fs = 0.1/tslow_v
alter @vclk[pulse] = [ 0 $&vhi $&td 1n 1n $&pw $&tslow_v ]
alter @vin[sin] = [ $&vag $&ain_v $&fs $&t_down_v 0 0 ]
delete all

let ta = t_set_v + 20n
stop when time > $&ta
resume
let tnow = time[length(time)-1]
echo "mode_change: stop for t_set at $&tnow s"
if tnow < t_set_v or tnow > t_set_v + tslow_v/4
  let bad = 1
end
alter vrng dc = $&vhi
delete all

let ta = t_clear_v + 20n
stop when time > $&ta
resume
let tnow = time[length(time)-1]
echo "mode_change: stop for t_clear at $&tnow s"
if tnow < t_clear_v or tnow > t_clear_v + tslow_v/4
  let bad = 1
end
alter vrng dc = 0
delete all

let ta = t_up_v + 20n
stop when time > $&ta
resume
let tnow = time[length(time)-1]
echo "mode_change: stop for t_up at $&tnow s"
if tnow < t_up_v or tnow > t_up_v + tslow_v/4
  let bad = 1
end
let td = t_up_v + tfast_v/2
let pw = tfast_v/2 - 1n
let ff = 0.1/tfast_v
alter @vclk[pulse] = [ 0 $&vhi $&td 1n 1n $&pw $&tfast_v ]
alter @vin[sin] = [ $&vag $&ain_v $&ff $&t_up_v 0 0 ]
delete all
resume

let vin = v(in)
let vout = v(out)
let vagnd = v(agnd)
let vp1 = v(xdut.p1)
let vp2 = v(xdut.p2)
let vrange = v(range)
set wr_singlescale
set wr_vecnames
wrdata samples.txt vin vout vagnd vp1 vp2 vrange
* the samples are written first, so that a failed run can be read
let tnow = time[length(time)-1]
if bad = 1 or tnow < t_end_v - 1n
  echo "mode_change bench: a stop came at the wrong time or the run ended early"
  quit 1
end
quit 0
.endc
.end
