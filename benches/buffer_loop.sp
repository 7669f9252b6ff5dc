* buffer_loop: compensation buffer in unity gain with Cc and its switch, fast and slow bias
* The unity-gain connection is inside the cell, so the loop gain comes from the closed loop:
* with feedback factor 1, T = H/(1 - H), H = v(out)/v(in) (checked once at tt with a 1 kOhm switch against
* double injection at M2's gate on a copy with that gate brought out: crossover within 0.4%, phase 0.3 deg).
* Load while Cc is connected: the switch (the tgate cell, held on) and Cc to agnd.
* Second copy: the same switch held open, so out sees only the switch's own capacitance.
* Figures, for range 0 then range 1: pm_deg (switch closed onto Cc), pm_open_deg (switch open),
*   gain_err_pct (1 - |H| at 1 kHz), offset_mv (systematic, out - in), settle_ns (a 10 mV step on in,
*   until Cc stays within 0.1% of the step). Any figure that cannot be measured is not printed; quit 1.
.param ccomp=3p rin=100 vstep=10m
.param rrange=10k ragnd=10
.option num_threads=1

Vdd vdd 0 {vdd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd {ragnd}
Vrg rgsrc 0 0
Rrg rgsrc range {rrange}
xbias range vbn vbp vcn vcp vdd 0 bias

* loaded: switch closed onto Cc
Vs_ld s_ld agnd dc 0 ac 1
Rin_ld s_ld i_ld {rin}
xld i_ld o_ld vbn vdd 0 buffer
xsw_ld o_ld c_ld vdd 0 vdd 0 tgate
Cc_ld c_ld agnd {ccomp}

* switch open: the switch's parasitic only
Vs_op s_op agnd dc 0 ac 1
Rin_op s_op i_op {rin}
xop i_op o_op vbn vdd 0 buffer
xsw_op o_op c_op 0 vdd vdd 0 tgate
Cc_op c_op agnd {ccomp}

* settling of a small step onto Cc (the virtual ground moves by a few mV)
Vs_st s_st agnd dc 0 pulse(0 {vstep} 20n 1n 1n 300n 600n)
Rin_st s_st i_st {rin}
xst i_st o_st vbn vdd 0 buffer
xsw_st o_st c_st vdd 0 vdd 0 tgate
Cc_st c_st agnd {ccomp}

.control
set num_threads=1
set bad = 0
op
set vddv = $&vdd
foreach rg 0 1
  if $rg = 1
    alter vrg dc = $vddv
  end
  op
  let offm = (v(o_ld) - v(i_ld))*1000
  set pop = $curplot
  ac dec 40 1e3 3e9
  let h = v(o_ld)/v(i_ld)
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ph0 = tph[0]
  let fc = -1
  meas ac fc when tdb=0 > /dev/null
  let phc = -1000
  meas ac phc find tph when tdb=0 > /dev/null
  let pm = 180 + phc
  let hop = v(o_op)/v(i_op)
  let top = hop/(1 - hop)
  let tdbo = db(top)
  let tpho = 180/pi*cph(top)
  let ph0o = tpho[0]
  let fco = -1
  meas ac fco when tdbo=0 > /dev/null
  let phco = -1000
  meas ac phco find tpho when tdbo=0 > /dev/null
  let pmo = 180 + phco
  let hl = -1
  let hm = mag(h)
  meas ac hl find hm at=1e3 > /dev/null
  let gerr = 100*(1 - hl)
  let offv = {$pop}.offm
  * each check passes only if its condition evaluates true (a failed evaluation counts as a failure)
  if fc > 0 and phc > -900 and abs(ph0) < 30
    echo "pm_deg = $&pm"
    let fcm = fc/1e6
    echo "range $rg: loaded crossover_mhz $&fcm pm_deg $&pm"
  else
    echo "buffer_loop: range $rg: loaded loop crossing not found"
    set bad = 1
  end
  if fco > 0 and phco > -900 and abs(ph0o) < 30
    echo "pm_open_deg = $&pmo"
    let fcm = fco/1e6
    echo "range $rg: switch open crossover_mhz $&fcm pm_deg $&pmo"
  else
    echo "buffer_loop: range $rg: switch-open loop crossing not found"
    set bad = 1
  end
  if hl > 0.5 and hl < 1.01
    echo "gain_err_pct = $&gerr"
  else
    echo "buffer_loop: range $rg: low-frequency gain not found"
    set bad = 1
  end
  if abs(offv) < 100
    echo "offset_mv = $&offv"
  else
    echo "buffer_loop: range $rg: systematic offset not found"
    set bad = 1
  end
  tran 0.1n 300n
  let e = v(c_st) - v(i_st)
  let efin = -1
  meas tran efin find e at=300n > /dev/null
  let ee = abs(e - efin)
  let ts = -1
  meas tran ts when ee=10u fall=last > /dev/null
  let stp = -1
  meas tran stp find v(i_st) at=300n > /dev/null
  let vi0 = -1
  meas tran vi0 find v(i_st) at=10n > /dev/null
  let tset = (ts - 21n)*1e9
  if ts > 21n and abs(stp - vi0 - 10m) < 1m
    echo "settle_ns = $&tset"
  else
    echo "buffer_loop: range $rg: settling to 0.1% not found"
    set bad = 1
  end
end
if $bad = 1
  echo "buffer_loop: a figure could not be measured"
  quit 1
end
.endc
.end
