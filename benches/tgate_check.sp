* tgate_check: on-resistance, time constant on its largest load and charge injection of the transmission gate
*
* ron_ohm: DC resistance of a closed gate (en = vdd, enb = 0) with 10 mV across it, centred on agnd = vdd/2 and on
*   agnd +- 0.3 V (the integrators' swing); printed three times, in that order.
* tau_ns: a closed gate charges the largest capacitor that one tgate switches: c43 of resonator_out (125 units,
*   2.48 pF, with its 108 fF bottom-plate wire), 6% under the load of each of the two parallel gates on
*   Cc of resonator_in (half of 266 units), from agnd - 50 mV towards agnd (a steady
*   source): the time for the error to fall from 30 mV to 30/e mV, so the enable edge is left out.
* injection_mv: the same capacitor, settled at agnd, when the gate opens (en falls, enb rises, 1 ns edges through
*   50 Ohm): the step left on the capacitor, in mV (negative = charge from the nfet channel dominates).
.param agnd={vdd/2}
vdd vdd 0 {vdd}

* --- DC on-resistance at three levels ---
vonh enh 0 {vdd}
vonl enl 0 0
xr0 a0 b0 enh enl vdd 0 tgate
va0 a0 0 {agnd-0.005}
vb0 b0 0 {agnd+0.005}
xr1 a1 b1 enh enl vdd 0 tgate
va1 a1 0 {agnd+0.3-0.005}
vb1 b1 0 {agnd+0.3+0.005}
xr2 a2 b2 enh enl vdd 0 tgate
va2 a2 0 {agnd-0.3-0.005}
vb2 b2 0 {agnd-0.3+0.005}

* --- transient: closes at 2 ns, opens at 60 ns ---
ven ens 0 pwl(0 0 2n 0 3n {vdd} 60n {vdd} 61n 0)
venb enbs 0 pwl(0 {vdd} 2n {vdd} 3n 0 60n 0 61n {vdd})
ren ens ent 50
renb enbs enbt 50
vag ag 0 {agnd}
xt ag ct ent enbt vdd 0 tgate
* c43 of resonator_out: 125 units of 3 x 3 um and its bottom-plate wire
xct ct 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=125 m=125
cwct ct 0 108f
.ic v(ct)={agnd-0.05}

.save i(vb0) i(vb1) i(vb2) v(ct) v(ag) v(ent)
.option num_threads=1
.control
set num_threads=1
* no transient fallback for an operating point: one that does not converge is an error
optran 1 1 1 0 10u 0
op
let ag = v(ag)
let rmid = 0.01/abs(i(vb0))
let rhi = 0.01/abs(i(vb1))
let rlo = 0.01/abs(i(vb2))
echo "ron_ohm = $&rmid"
echo "ron_ohm = $&rhi"
echo "ron_ohm = $&rlo"
tran 10p 120n 0 20p
let ag = v(ag)[0]
let lvl1 = ag - 0.03
let lvl2 = ag - 0.03*exp(-1)
let t1 = -1
let t2 = -1
meas tran t1 when v(ct)=$&lvl1 rise=1 > /dev/null
meas tran t2 when v(ct)=$&lvl2 rise=1 > /dev/null
if (t1 gt 0) & (t2 gt t1)
  let tau = (t2 - t1)/1n
  echo "tau_ns = $&tau"
else
  echo "tgate_check: the capacitor never settled: no tau_ns"
end
let von = -1
let voff = -1
meas tran von find v(ct) at=58n > /dev/null
meas tran voff find v(ct) at=110n > /dev/null
let settled = abs(von - ag)
if settled lt 1m
  let inj = (voff - von)/1m
  echo "injection_mv = $&inj"
else
  echo "tgate_check: the capacitor was not settled before the gate opened: no injection_mv"
end
.endc
.end
