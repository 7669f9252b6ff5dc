* buffer_loop: compensation buffer in unity gain with its switched loads, fast and slow bias
* The unity-gain connection is inside the cell, so the loop gain comes from the closed loop:
* with feedback factor 1, T = H/(1 - H), H = v(out)/v(in).
* Loads are cap_mim_m3_1 units of 3 x 3 um (19.85 fF) as in the resonators, each through its own switch.
* A switch on the buffer output, and each of Cc's four, is two tgates in parallel, as in the resonators;
* the others are one.
*   p1:   bufl of resonator_in in phase 1: Cc (266 units, top plate) and the resting top plates of the
*         L1 input capacitors (128 units), bottom plates on agnd;
*   p2:   bufc of resonator_in in phase 2: Cc's bottom plate in series with the C1 virtual ground
*         (Ck2 2.56 pF and strays, taken as 5 pF to agnd) and the resting top plate of c21 (77 units);
*   open: the p1 switches held open, so out sees only its own capacitance and the switches'.
*   kick: design review R12. The clock generator runs one phase 2, then holds phase 1 for about 1 us.
*         In phase 2 c12 (107 units) samples c1o = agnd +- 0.3 V and Cc sits on agnd; in phase 1 both
*         top plates land on the buffer output while c12's bottom plate swings to agnd and Cc's goes to
*         agnd, each through its own switches, with the 21 other resting units; wire loads as in
*         resonator_in. kf is timed at 4.65 MHz (fast), ks at 2.325 MHz (slow), each for both signs.
*         Cc is judged by the voltage across it, the charge that phase 2 delivers.
* Figures, for range 0 then range 1:
*   pm_deg        the least phase margin of the three loop cases p1, p2 and open (also pm_p1_deg, pm_p2_deg,
*                 pm_open_deg);
*   gain_err_pct  1 - v(out)/v(in), small signal at the operating point (10 Hz), p1 load;
*   offset_mv     systematic offset v(out) - v(in) at agnd;
*   cin_ff        input capacitance at 1 MHz (switches open);
*   idd_ua        the buffer's supply current;
*   kick_settle_fast_ns (range 0, kf), kick_settle_slow_ns (range 1, ks): from phase 1's edge until the
*                 voltage across Cc stays within 5 uV of its final value (the one at the end of the run),
*                 worse sign;
*   kick_peak_mv  the largest excursion of the buffer output in the kick, worse sign;
* and once: kick_err_uv, the distance of the voltage across Cc from its final value at the end of the
*   usable phase (half a clock period less 10 ns after phase 1's edge), the worst of both modes and signs.
* Any figure that cannot be measured is not printed, and the deck ends with quit 1.
.param rin=100 vkick=0.3
.param rrange=10k ragnd=10
.param thalf_f={0.5/4.65e6} thalf_s={0.5/2.325e6}
.option num_threads=1
* reltol 1e-5: the default 1e-3 stops Newton within about 1 mV on a 0.9 V node, which showed as copy-to-copy
* differences of about 1 mV in the systematic offset (ss_cold); at 1e-5 the copies agree within 1 uV
.option reltol=1e-5

Vdd vdd 0 {vdd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd {ragnd}
Vrg rgsrc 0 0
Rrg rgsrc range {rrange}

* Each case has its own bias cell: on a shared vbn the cases' signals reach one another through the
* tail devices' gate capacitance.

* p1: phase-1 load; its supply runs through an ammeter
xbias_p1 range vbn_p1 vbp_p1 vcn_p1 vcp_p1 vdd 0 bias
Vs_p1 s_p1 agnd dc 0 ac 1
Rin_p1 s_p1 i_p1 {rin}
Vdd_p1 vdd vdd_p1 0
xp1 i_p1 o_p1 vbn_p1 vdd_p1 0 buffer
xsa_p1 a_p1 o_p1 vdd 0 vdd 0 tgate
xsa2_p1 a_p1 o_p1 vdd 0 vdd 0 tgate
xca_p1 a_p1 agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=266 m=266
xsb_p1 b_p1 o_p1 vdd 0 vdd 0 tgate
xsb2_p1 b_p1 o_p1 vdd 0 vdd 0 tgate
xcb_p1 b_p1 agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=128 m=128

* p2: phase-2 load
xbias_p2 range vbn_p2 vbp_p2 vcn_p2 vcp_p2 vdd 0 bias
Vs_p2 s_p2 agnd dc 0 ac 1
Rin_p2 s_p2 i_p2 {rin}
xp2 i_p2 o_p2 vbn_p2 vdd 0 buffer
xsa_p2 a_p2 o_p2 vdd 0 vdd 0 tgate
xsa2_p2 a_p2 o_p2 vdd 0 vdd 0 tgate
xca_p2 v_p2 a_p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=266 m=266
Cv_p2 v_p2 agnd 5p
* the OTA holds the virtual ground at agnd: a DC path, without effect above 1 Hz
Rv_p2 v_p2 agnd 1G
xsb_p2 b_p2 o_p2 vdd 0 vdd 0 tgate
xsb2_p2 b_p2 o_p2 vdd 0 vdd 0 tgate
xcb_p2 b_p2 agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=77 m=77

* open: the p1 switches held open
xbias_op range vbn_op vbp_op vcn_op vcp_op vdd 0 bias
Vs_op s_op agnd dc 0 ac 1
Rin_op s_op i_op {rin}
xop i_op o_op vbn_op vdd 0 buffer
xsa_op a_op o_op 0 vdd vdd 0 tgate
xsa2_op a_op o_op 0 vdd vdd 0 tgate
xca_op a_op agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=266 m=266
xsb_op b_op o_op 0 vdd vdd 0 tgate
xsb2_op b_op o_op 0 vdd vdd 0 tgate
xcb_op b_op agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=128 m=128

* kick: one clock generator a mode; the clock rises after one half period (phase 2) and stays high
Vck_f ck_f 0 pulse(0 {vdd} {thalf_f} 1n 1n 2u 4u)
xclk_f ck_f p1_f p1b_f p2_f p2b_f vdd 0 clkgen
Vck_s ck_s 0 pulse(0 {vdd} {thalf_s} 1n 1n 2u 4u)
xclk_s ck_s p1_s p1b_s p2_s p2b_s vdd 0 clkgen
* phase lines: 0.2 pF of wire as in the top level and 0.2 pF for the gates of the switches not here
cp1_f p1_f 0 0.4p
cp1b_f p1b_f 0 0.4p
cp2_f p2_f 0 0.4p
cp2b_f p2b_f 0 0.4p
cp1_s p1_s 0 0.4p
cp1b_s p1b_s 0 0.4p
cp2_s p2_s 0 0.4p
cp2b_s p2b_s 0 0.4p

.subckt kick out agnd c1o p1 p1b p2 p2b vbn vdd vss
Rin agnd in {rin}
xbuf in out vbn vdd vss buffer
* c12: top plate on the virtual ground (agnd) in phase 2, on out in phase 1; bottom plate on c1o, then agnd
xc12 t12 b12 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=107 m=107
xs12_a t12 agnd p2 p2b vdd vss tgate
xs12_b t12 out p1 p1b vdd vss tgate
xs12_b2 t12 out p1 p1b vdd vss tgate
xs12_c b12 c1o p2 p2b vdd vss tgate
xs12_d b12 agnd p1 p1b vdd vss tgate
* Cc: both plates on agnd in phase 2 (vgc and boc), top plate on out and bottom plate on agnd in phase 1
xcc tcc bcc sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=266 m=266
xscc_a tcc out p1 p1b vdd vss tgate
xscc_a2 tcc out p1 p1b vdd vss tgate
xscc_b tcc agnd p2 p2b vdd vss tgate
xscc_b2 tcc agnd p2 p2b vdd vss tgate
xscc_c bcc agnd p1 p1b vdd vss tgate
xscc_c2 bcc agnd p1 p1b vdd vss tgate
xscc_d bcc agnd p2 p2b vdd vss tgate
xscc_d2 bcc agnd p2 p2b vdd vss tgate
* c1in, c13, c11: 21 units resting, bottom plates on agnd
xcr tr agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=21 m=21
xsr_a tr agnd p2 p2b vdd vss tgate
xsr_b tr out p1 p1b vdd vss tgate
xsr_b2 tr out p1 p1b vdd vss tgate
cw_out out vss 40f
cw_b12 b12 vss 98f
cw_bcc bcc vss 227f
cw_t12 t12 vss 10f
cw_tcc tcc vss 20f
cw_tr tr vss 15f
.ends kick

* the kick cases take agnd from an ideal source, so that they do not disturb one another (the slow
* case's kick comes 110 ns after the fast one's)
Vak ak 0 {vdd/2}
Vkp c1op ak {vkick}
Vkn c1on ak {-vkick}
xbias_kfp range vbn_kfp vbp_kfp vcn_kfp vcp_kfp vdd 0 bias
xkfp o_kfp ak c1op p1_f p1b_f p2_f p2b_f vbn_kfp vdd 0 kick
xbias_kfn range vbn_kfn vbp_kfn vcn_kfn vcp_kfn vdd 0 bias
xkfn o_kfn ak c1on p1_f p1b_f p2_f p2b_f vbn_kfn vdd 0 kick
xbias_ksp range vbn_ksp vbp_ksp vcn_ksp vcp_ksp vdd 0 bias
xksp o_ksp ak c1op p1_s p1b_s p2_s p2b_s vbn_ksp vdd 0 kick
xbias_ksn range vbn_ksn vbp_ksn vcn_ksn vcp_ksn vdd 0 bias
xksn o_ksn ak c1on p1_s p1b_s p2_s p2b_s vbn_ksn vdd 0 kick

.control
set num_threads=1
set bad = 0
op
set vddv = $&vdd
set kerr0 = -1
set kerr1 = -1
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
  * ---- the kick: kf in range 0, ks in range 1
  tran 0.1n 1.3u 0 0.25n
  if $rg = 0
    let th = 0.5/4.65e6
    let vp1 = v(p1_f)
    let vcp = v(xkfp.tcc) - v(xkfp.bcc)
    let vcn = v(xkfn.tcc) - v(xkfn.bcc)
    let vtp = v(xkfp.tcc)
    let vtn = v(xkfn.tcc)
    let vop = v(o_kfp)
    let von = v(o_kfn)
  else
    let th = 0.5/2.325e6
    let vp1 = v(p1_s)
    let vcp = v(xksp.tcc) - v(xksp.bcc)
    let vcn = v(xksn.tcc) - v(xksn.bcc)
    let vtp = v(xksp.tcc)
    let vtn = v(xksn.tcc)
    let vop = v(o_ksp)
    let von = v(o_ksn)
  end
  * the final value is read 2 ns before the end of the run, and 300 ns earlier to see that it is flat
  let tfin = 1.298u
  let tlate = tfin - 300n
  let tol = 5e-6
  * phase 1's edge, found after the clock's rise
  let vhalf = $vddv/2
  let tp1 = -1
  meas tran tp1 when vp1=$&vhalf rise=1 > /dev/null
  let tj = tp1 + th - 10n
  let tb = tp1 - 5n
  let ktw = -1
  let kew = -1
  let kpw = -1
  let kok = 1
  foreach sg p n
    let vc = vc$sg
    let vt = vt$sg
    let vo = vo$sg
    let vfin = -1
    let vlate = -1
    let vtfin = -1
    let v0 = -1
    meas tran vfin find vc at=$&tfin > /dev/null
    meas tran vlate find vc at=$&tlate > /dev/null
    meas tran vtfin find vt at=$&tfin > /dev/null
    meas tran v0 find vo at=$&tb > /dev/null
    let dc = vc - vfin
    let dt = vt - vtfin
    let dv = abs(dc)
    let ke = -1
    let kt = -1
    let ts = -1
    let kpk = -1
    meas tran ke find dc at=$&tj > /dev/null
    meas tran kt find dt at=$&tj > /dev/null
    meas tran ts when dv=$&tol fall=last > /dev/null
    let dvo = abs(vo - v0)
    meas tran kpk max dvo from=$&tp1 to=$&tj > /dev/null
    let keu = abs(ke)*1e6
    let ktu = abs(kt)*1e6
    let ksn = (ts - tp1)*1e9
    let kp = kpk*1000
    echo "range $rg: sign $sg: across Cc $&keu uV, top plate $&ktu uV, within 5 uV after $&ksn ns, peak $&kp mV"
    * every measure must have found its event, and the window must end flat (last 300 ns within tol/2)
    if tp1 > th and tp1 < th + 20n and vfin > -1 and vtfin > 0 and v0 > 0 and ke > -1 and kt > -1 and ts > tp1 and ts < tlate and kpk > 0 and abs(vfin - vlate) < tol/2
      if ksn > ktw
        let ktw = ksn
      end
      if keu > kew
        let kew = keu
      end
      if kp > kpw
        let kpw = kp
      end
    else
      echo "buffer_loop: range $rg: sign $sg: kick not measured"
      let kok = 0
    end
  end
  if kok = 1
    if $rg = 0
      echo "kick_settle_fast_ns = $&ktw"
    else
      echo "kick_settle_slow_ns = $&ktw"
    end
    echo "kick_peak_mv = $&kpw"
    if $rg = 0
      set kerr0 = $&kew
    else
      set kerr1 = $&kew
    end
  else
    set bad = 1
  end
end
let kerr = $kerr0
let kerr1 = $kerr1
if kerr1 > kerr
  let kerr = kerr1
end
if $bad = 0 and kerr >= 0
  echo "kick_err_uv = $&kerr"
else
  echo "buffer_loop: a figure could not be measured"
  quit 1
end
.endc
.end
