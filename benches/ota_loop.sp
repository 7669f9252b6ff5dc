* ota_loop: loop gain of the integrator OTA in its integrator's feedback, transfer and hold phase, fast and slow bias
* Method: Middlebrook double injection (voltage Vi_* and current Ii_* at the break between the feedback node f_*
* and the OTA's inn gate g_*), T = (Tv*Ti - 1)/(Tv + Ti + 2); both injections keep every load in place.
* DC: a 1 GH inductor from out to f_* closes the loop for the operating point only (open above about 3 Hz).
* The open-loop gain A = -v(o)/v(g) comes from the voltage-injection run, with the real load on out.
* Feedback networks are estimates from the architecture (kept here as parameters):
*   transfer phase (integrator receiving the compensation charge): Ck out-inn, everything else on inn to agnd,
*     output load to ground (2 pF bench load + next stage + bottom plates);
*   hold phase: Ck and 0.3 pF parasitics on inn; output load 0.5 pF (lightest) and 2.5 pF.
* Figures: pm_deg once per case (transfer, hold light, hold heavy; range 0 then range 1);
*   ugb_mhz / ugb_slow_mhz: open-loop unity-gain frequency with the transfer-phase load (the B of eq. 19c);
*   a0_db: the worst open-loop gain at 100 Hz over every case and over the output at agnd and agnd +-0.3 V;
*   idd_ua / idd_slow_ua: one OTA's supply current; noise_nv: input-referred noise density at 465 kHz (fast).
* Any figure that cannot be measured is not printed, and the deck ends with quit 1.
.param ck=3p cin_tr=5.3p cl_tr=3.5p cin_h=0.3p cl_ha=0.5p cl_hb=2.5p
.param ldc=1e9 rrange=10k ragnd=10
.option num_threads=1

Vdd vdd 0 {vdd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd {ragnd}
Vrg rgsrc 0 0
Rrg rgsrc range {rrange}
xbias range vbn vbp vcn vcp vdd 0 bias

* transfer phase; Vsh_tr shifts the output's operating point by vswing for the swing cases
* Vm_tr measures this OTA's supply current; Vn_tr is the input source that .noise refers the output noise to
Vm_tr vdd vdd_tr 0
Vn_tr agnd inp_tr dc 0
xtr inp_tr g_tr o_tr vbn vbp vcn vcp vdd_tr 0 ota
Ck_tr o_tr f_tr {ck}
Cin_tr f_tr agnd {cin_tr}
Cl_tr o_tr 0 {cl_tr}
Vsh_tr o_tr odc_tr 0
Ldc_tr odc_tr f_tr {ldc}
Vi_tr g_tr f_tr dc 0 ac 0
Ii_tr 0 f_tr dc 0 ac 0

* hold phase, lightest load
xha agnd g_ha o_ha vbn vbp vcn vcp vdd 0 ota
Ck_ha o_ha f_ha {ck}
Cin_ha f_ha agnd {cin_h}
Cl_ha o_ha 0 {cl_ha}
Ldc_ha o_ha f_ha {ldc}
Vi_ha g_ha f_ha dc 0 ac 0
Ii_ha 0 f_ha dc 0 ac 0

* hold phase, heavier load
xhb agnd g_hb o_hb vbn vbp vcn vcp vdd 0 ota
Ck_hb o_hb f_hb {ck}
Cin_hb f_hb agnd {cin_h}
Cl_hb o_hb 0 {cl_hb}
Ldc_hb o_hb f_hb {ldc}
Vi_hb g_hb f_hb dc 0 ac 0
Ii_hb 0 f_hb dc 0 ac 0

.control
set num_threads=1
set bad = 0
* worst open-loop gain over the cases, and the output swing of the gain check (agnd +- vswing)
set a0min = 1e9
set vswing = 0.3
op
set vddv = $&vdd
* the three OTAs share one bias cell, as in the filter; one case is excited at a time
foreach rg 0 1
  if $rg = 1
    alter vrg dc = $vddv
  end
  set first = 1
  foreach c tr ha hb
    alter vi_$c acmag=1
    ac dec 40 100 3e9
    let vf = v(f_$c)
    let vg = v(g_$c)
    let av = -v(o_$c)/v(g_$c)
    let adb = db(av)
    let ugb = -1
    meas ac ugb when adb=0 > /dev/null
    let a0 = -1000
    meas ac a0 find adb at=100 > /dev/null
    set p1 = $curplot
    alter vi_$c acmag=0
    alter ii_$c acmag=1
    ac dec 40 100 3e9
    alter ii_$c acmag=0
    let ib = i(vi_$c)
    let tv = -{$p1}.vf/{$p1}.vg
    let ti = -(1 + ib)/ib
    let tm = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tm)
    let tph = 180/pi*cph(tm)
    let ph0 = tph[0]
    let fc = -1
    meas ac fc when tdb=0 > /dev/null
    let phc = -1000
    meas ac phc find tph when tdb=0 > /dev/null
    let pm = 180 + phc
    * each check passes only if its condition evaluates true (a failed evaluation counts as a failure)
    if fc > 0 and phc > -900 and abs(ph0) < 30
      let fcm = fc/1e6
      echo "pm_deg = $&pm"
      echo "case $c range $rg: crossover_mhz $&fcm pm_deg $&pm"
    else
      echo "ota_loop: case $c range $rg: loop gain crossing not found or phase start wrong"
      set bad = 1
    end
    let a0c = {$p1}.a0
    if a0c > -900
      echo "case $c range $rg: a0_db $&a0c"
      if a0c < $a0min
        set a0min = $&a0c
      end
    else
      echo "ota_loop: case $c range $rg: open-loop gain at 100 Hz not found"
      set bad = 1
    end
    if $first = 1
      let ugbm = {$p1}.ugb/1e6
      if ugbm > 0
        if $rg = 0
          echo "ugb_mhz = $&ugbm"
        else
          echo "ugb_slow_mhz = $&ugbm"
        end
      else
        echo "ota_loop: range $rg: open-loop unity-gain frequency not found"
        set bad = 1
      end
    end
    set first = 0
  end
  * open-loop gain with the output at agnd - vswing and agnd + vswing (transfer-phase copy)
  foreach sh -1 1
    let vshv = $sh*$vswing
    alter vsh_tr dc = $&vshv
    op
    let vo0 = v(o_tr) - v(agnd)
    set pop = $curplot
    alter vi_tr acmag=1
    ac dec 10 100 1e3
    alter vi_tr acmag=0
    let adb = db(-v(o_tr)/v(g_tr))
    let a0 = -1000
    meas ac a0 find adb at=100 > /dev/null
    let vo1 = {$pop}.vo0
    if a0 > -900 and abs(abs(vo1) - $vswing) < 0.02
      echo "case swing $sh range $rg: out-agnd $&vo1 a0_db $&a0"
      if a0 < $a0min
        set a0min = $&a0
      end
    else
      echo "ota_loop: range $rg: output swing case $sh not reached or gain not found"
      set bad = 1
    end
  end
  alter vsh_tr dc = 0
  * supply current of one OTA, and its input-referred noise density (nV/sqrt(Hz)) at the fast centre (465 kHz),
  * with the transfer-phase network (the sparse solver: KLU breaks .noise)
  op
  let idd = i(vm_tr)*1e6
  if idd > 1 and idd < 10000
    if $rg = 0
      echo "idd_ua = $&idd"
    else
      echo "idd_slow_ua = $&idd"
    end
  else
    echo "ota_loop: range $rg: supply current not found"
    set bad = 1
  end
  if $rg = 0
    option sparse
    alter vn_tr acmag=1
    noise v(o_tr) vn_tr lin 3 455k 475k
    alter vn_tr acmag=0
    setplot previous
    let nin = inoise_spectrum[1]*1e9
    if frequency[1] > 464.9k and frequency[1] < 465.1k and nin > 0
      echo "noise_nv = $&nin"
    else
      echo "ota_loop: input-referred noise not found"
      set bad = 1
    end
  end
end
if $bad = 1
  echo "ota_loop: a figure could not be measured; no a0_db printed"
  quit 1
end
echo "a0_db = $a0min"
.endc
.end
