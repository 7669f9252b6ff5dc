* buffer_loop: compensation buffer in unity gain with its switched loads, fast and slow bias
* The unity-gain connection is inside the cell, so the loop gain comes from the closed loop:
* with feedback factor 1, T = H/(1 - H), H = v(out)/v(in).
* Loads, each through the tgate cell held on (or off), capacitors as cap_mim_m3_1 units of 3 x 3 um
* (0.0198 pF each, as in the resonators), bottom plates on agnd:
*   p1:   phase 1, Cc (271 units, 5.38 pF, top plate) and the resting top plates of the L integrator's input
*         capacitors (131 units, 2.6 pF), each through its own switch;
*   p2:   phase 2, Cc's bottom plate in series with a 5 pF virtual ground, and 1.5 pF of the C integrator's
*         input capacitors (76 units), each through its own switch;
*   open: both p1 switches held open, so out sees only its own capacitance and the switches'.
*   st:   the p1 load, with a 5 mV step on in (the virtual ground moves by a few mV each phase).
* Figures, for range 0 then range 1:
*   pm_deg        the least phase margin of the three loop cases p1, p2 and open (also pm_p1_deg, pm_p2_deg,
*                 pm_open_deg);
*   gain_err_pct  1 - v(out)/v(in), small signal at the operating point (10 Hz), p1 load;
*   offset_mv     systematic offset v(out) - v(in) at agnd;
*   cin_ff        input capacitance at 1 MHz (switches open);
*   idd_ua        the buffer's supply current;
*   settle_fast_ns, settle_slow_ns: from the start of the step until out and both loaded plates stay within
*                 0.1% of the step of their final value (the one at the end of the 400 ns window);
* and once: settle_ns = max(settle_fast_ns, settle_slow_ns x 80/170), the slow time scaled by the ratio of the
*   two settling budgets (80 ns fast, 170 ns slow), so that one limit of 80 ns judges both modes.
* Any figure that cannot be measured is not printed, and the deck ends with quit 1.
.param rin=100 vstep=5m
.param rrange=10k ragnd=10
.option num_threads=1
* reltol 1e-5: the default 1e-3 stops Newton within about 1 mV on a 0.9 V node, which showed as copy-to-copy
* differences of about 1 mV in the systematic offset (ss_cold); at 1e-5 the copies agree within 1 uV
.option reltol=1e-5

Vdd vdd 0 {vdd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd {ragnd}
Vrg rgsrc 0 0
Rrg rgsrc range {rrange}
xbias range vbn vbp vcn vcp vdd 0 bias

* p1: phase-1 load; its supply runs through an ammeter
Vs_p1 s_p1 agnd dc 0 ac 1
Rin_p1 s_p1 i_p1 {rin}
Vdd_p1 vdd vdd_p1 0
xp1 i_p1 o_p1 vbn vdd_p1 0 buffer
xsa_p1 o_p1 a_p1 vdd 0 vdd 0 tgate
xca_p1 a_p1 agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=271 m=271
xsb_p1 o_p1 b_p1 vdd 0 vdd 0 tgate
xcb_p1 b_p1 agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=131 m=131

* p2: phase-2 load (Cc's bottom plate on the switch, its top plate on a 5 pF virtual ground)
Vs_p2 s_p2 agnd dc 0 ac 1
Rin_p2 s_p2 i_p2 {rin}
xp2 i_p2 o_p2 vbn vdd 0 buffer
xsa_p2 o_p2 a_p2 vdd 0 vdd 0 tgate
xca_p2 v_p2 a_p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=271 m=271
Cv_p2 v_p2 agnd 5p
* the OTA holds the virtual ground at agnd: a DC path, without effect above 1 Hz
Rv_p2 v_p2 agnd 1G
xsb_p2 o_p2 b_p2 vdd 0 vdd 0 tgate
xcb_p2 b_p2 agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=76 m=76

* open: the p1 switches held open
Vs_op s_op agnd dc 0 ac 1
Rin_op s_op i_op {rin}
xop i_op o_op vbn vdd 0 buffer
xsa_op o_op a_op 0 vdd vdd 0 tgate
xca_op a_op agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=271 m=271
xsb_op o_op b_op 0 vdd vdd 0 tgate
xcb_op b_op agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=131 m=131

* st: the phase-1 load and a 5 mV step
* the step starts at 20 ns and holds for the 400 ns window (the .control block reads these times)
Vs_st s_st agnd dc 0 pulse(0 {vstep} 20n 1n 1n 400n 1200n)
Rin_st s_st i_st {rin}
xst i_st o_st vbn vdd 0 buffer
xsa_st o_st a_st vdd 0 vdd 0 tgate
xca_st a_st agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=271 m=271
xsb_st o_st b_st vdd 0 vdd 0 tgate
xcb_st b_st agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=131 m=131

.control
set num_threads=1
set bad = 0
op
set vddv = $&vdd
set ts0 = -1
set ts1 = -1
foreach rg 0 1
  if $rg = 1
    alter vrg dc = $vddv
  end
  * ---- operating point: systematic offset and supply current
  op
  let offv = (v(o_p1) - v(i_p1))*1000
  let iddv = i(vdd_p1)*1e6
  if abs(offv) < 100
    echo "offset_mv = $&offv"
  else
    echo "buffer_loop: range $rg: systematic offset not found"
    set bad = 1
  end
  if iddv > 1 and iddv < 1000
    echo "idd_ua = $&iddv"
  else
    echo "buffer_loop: range $rg: supply current not found"
    set bad = 1
  end
  * ---- loop gains of the three load cases; input capacitance
  ac dec 40 10 3e9
  * DC gain: the small-signal gain at the operating point, read at 10 Hz (the sweep's first point)
  let hdc = real(v(o_p1)[0]/v(i_p1)[0])
  let gerr = -1000
  if abs(real(frequency[0]) - 10) < 0.1
    let gerr = 100*(1 - hdc)
  end
  if gerr > -1 and gerr < 50
    echo "gain_err_pct = $&gerr"
  else
    echo "buffer_loop: range $rg: DC gain not found"
    set bad = 1
  end
  let t1 = v(o_p1)/v(i_p1)/(1 - v(o_p1)/v(i_p1))
  let t2 = v(o_p2)/v(i_p2)/(1 - v(o_p2)/v(i_p2))
  let t3 = v(o_op)/v(i_op)/(1 - v(o_op)/v(i_op))
  let db1 = db(t1)
  let db2 = db(t2)
  let db3 = db(t3)
  let ph1 = 180/pi*cph(t1)
  let ph2 = 180/pi*cph(t2)
  let ph3 = 180/pi*cph(t3)
  let f1 = -1
  let f2 = -1
  let f3 = -1
  let c1 = -1000
  let c2 = -1000
  let c3 = -1000
  meas ac f1 when db1=0 > /dev/null
  meas ac c1 find ph1 when db1=0 > /dev/null
  meas ac f2 when db2=0 > /dev/null
  meas ac c2 find ph2 when db2=0 > /dev/null
  meas ac f3 when db3=0 > /dev/null
  meas ac c3 find ph3 when db3=0 > /dev/null
  let cinv = -imag(i(vs_op))/(2*pi*real(frequency))
  let cinm = -1
  meas ac cinm find cinv at=1e6 > /dev/null
  let cinf = cinm*1e15
  * each check passes only if its condition evaluates true (a failed evaluation counts as a failure)
  let ok = 1
  if f1 > 0 and c1 > -900 and abs(ph1[0]) < 30 and db1[0] > 20
    let pm1 = 180 + c1
    let fm = f1/1e6
    echo "range $rg: p1 crossover_mhz $&fm pm $&pm1"
    echo "pm_p1_deg = $&pm1"
  else
    echo "buffer_loop: range $rg: p1 loop crossing not found"
    let ok = 0
  end
  if f2 > 0 and c2 > -900 and abs(ph2[0]) < 30 and db2[0] > 20
    let pm2 = 180 + c2
    let fm = f2/1e6
    echo "range $rg: p2 crossover_mhz $&fm pm $&pm2"
    echo "pm_p2_deg = $&pm2"
  else
    echo "buffer_loop: range $rg: p2 loop crossing not found"
    let ok = 0
  end
  if f3 > 0 and c3 > -900 and abs(ph3[0]) < 30 and db3[0] > 20
    let pm3 = 180 + c3
    let fm = f3/1e6
    echo "range $rg: open crossover_mhz $&fm pm $&pm3"
    echo "pm_open_deg = $&pm3"
  else
    echo "buffer_loop: range $rg: switch-open loop crossing not found"
    let ok = 0
  end
  if ok = 1
    let pmw = pm1
    if pm2 < pmw
      let pmw = pm2
    end
    if pm3 < pmw
      let pmw = pm3
    end
    echo "pm_deg = $&pmw"
  else
    set bad = 1
  end
  if cinf > 0 and cinf < 1000
    echo "cin_ff = $&cinf"
  else
    echo "buffer_loop: range $rg: input capacitance not found"
    set bad = 1
  end
  * ---- settling of a 5 mV step into the phase-1 load
  tran 0.05n 420n 0 0.25n
  let vi0 = -1
  let vi1 = -1
  meas tran vi0 find v(i_st) at=10n > /dev/null
  meas tran vi1 find v(i_st) at=420n > /dev/null
  let stp = vi1 - vi0
  let tol = 1e-3*stp
  let eo = v(o_st) - v(i_st)
  let ea = v(a_st) - v(i_st)
  let eb = v(b_st) - v(i_st)
  let eo1 = -1
  let ea1 = -1
  let eb1 = -1
  meas tran eo1 find eo at=420n > /dev/null
  meas tran ea1 find ea at=420n > /dev/null
  meas tran eb1 find eb at=420n > /dev/null
  let dvo = abs(eo - eo1)
  let dva = abs(ea - ea1)
  let dvb = abs(eb - eb1)
  let to = -1
  let ta = -1
  let tb = -1
  meas tran to when dvo=tol fall=last > /dev/null
  meas tran ta when dva=tol fall=last > /dev/null
  meas tran tb when dvb=tol fall=last > /dev/null
  let tw = to
  if ta > tw
    let tw = ta
  end
  if tb > tw
    let tw = tb
  end
  let tset = (tw - 20n)*1e9
  * the step must be there, and the last crossing must leave at least 100 ns of flat tail in the window
  if abs(stp - 5m) < 0.5m and to > 20n and ta > 20n and tb > 20n and tw < 320n
    if $rg = 0
      set ts0 = $&tset
      echo "settle_fast_ns = $&tset"
    else
      set ts1 = $&tset
      echo "settle_slow_ns = $&tset"
    end
  else
    echo "buffer_loop: range $rg: settling to 0.1% not found"
    set bad = 1
  end
end
let ts_fast = $ts0
let ts_slow = $ts1
if ts_fast > 0 and ts_slow > 0
  let tss = ts_slow*80/170
  let tsw = ts_fast
  if tss > tsw
    let tsw = tss
  end
  echo "settle_ns = $&tsw"
else
  set bad = 1
end
if $bad = 1
  echo "buffer_loop: a figure could not be measured"
  quit 1
end
.endc
.end
