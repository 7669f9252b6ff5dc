* aaf_loop: loop gain of each prefilter amplifier in its section with its real load, both phases of the sampler
* Method: Middlebrook double injection (voltage vi_* and current ii_* at the break between the amplifier's
* output drv_* and its section's output node, which carries the follower's feedback, C1 and the load), as
* in ota_loop: T = (Tv*Ti - 1)/(Tv + Ti + 2). The break at the output opens both of the section's loops,
* the follower's own and the one through C1, R2 and the non-inverting input.
* The sections of spice/aaf.sp are wired as in the prefilter, in through the source's 1 kOhm, section b
* with the hold capacitor and resonator_in's input branch on ins (c1in and its five switches, the top
* plate's rest nodes on agnd). The branch's phases are DC levels: p1 high (the sampled capacitor on ins)
* for cases 1 (section a) and 2 (section b), p2 high (the capacitor off ins) for case 3 (section b). rangeb is an ideal complement.
* Figures: pm_a_deg, pm_b_deg (the lesser of cases 2 and 3) and pm_deg, the least of all; crossover_mhz of
* each case in the log. Any figure that cannot be measured is not printed, and the deck ends with quit 1.
.param rng=0
.csparam rng={rng}
.include ../spice/aaf.sp
.include ../build/xschem/bias.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/aaf_amp.spice
.option num_threads=1

vdd vdd 0 {vdd}
vag agns 0 {vdd/2}
rag agns agnd 10
cag agnd 0 1n
vrng range 0 {rng*vdd}
vrngb rangeb 0 {(1-rng)*vdd}
xbias range vbn vbp vcn vcp vdd 0 bias

* the sections with a break at each amplifier's output
vsrc src agnd 0
rin src in 1k
xa in a drv_a agnd range rangeb vbn vdd 0 aaf_section_a
vi_a a drv_a dc 0 ac 0
ii_a 0 drv_a dc 0 ac 0
xb a ins drv_b agnd range rangeb vbn vdd 0 aaf_section_b
vi_b ins drv_b dc 0 ac 0
ii_b 0 drv_b dc 0 ac 0

* input branch of resonator_in, phases as DC levels (phase 1 to start)
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vvgl vgl agnd 0
vbol bol agnd 0
xc1in t1in b1in sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=11 m=11
xs1in_a t1in vgl p2 p2b vdd 0 tgate
xs1in_b t1in bol p1 p1b vdd 0 tgate
xs1in_b2 t1in bol p1 p1b vdd 0 tgate
xs1in_c b1in ins p1 p1b vdd 0 tgate
xs1in_d b1in agnd p2 p2b vdd 0 tgate

.control
set num_threads=1
set bad = 0
op
set vddv = $&v(vdd)
set pmmin = 1000
set pmb = 1000
* case 1: section a; case 2: section b, p1 high; case 3: section b, p2 high
foreach c 1 2 3
  if $c = 3
    alter vp1 dc = 0
    alter vp1b dc = $vddv
    alter vp2 dc = $vddv
    alter vp2b dc = 0
  end
  if $c = 1
    set s = a
    set net = a
  else
    set s = b
    set net = ins
  end
  alter vi_$s acmag=1
  ac dec 40 1e3 1e9
  let vf = v(drv_$s)
  let vg = v($net)
  set p1 = $curplot
  alter vi_$s acmag=0
  alter ii_$s acmag=1
  ac dec 40 1e3 1e9
  alter ii_$s acmag=0
  let ib = i(vi_$s)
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
  if fc > 0 and phc > -900 and abs(ph0) < 30
    let fcm = fc/1e6
    echo "aaf_loop: case $c (section $s) range $&rng: crossover_mhz $&fcm pm $&pm"
    if $c = 1
      echo "pm_a_deg = $&pm"
    end
    if pm < $pmmin
      set pmmin = $&pm
    end
    if $c > 1
      if pm < $pmb
        set pmb = $&pm
      end
    end
    if $c = 3
      echo "pm_b_deg = $pmb"
    end
  else
    echo "aaf_loop: case $c: loop gain crossing not found or phase start wrong"
    set bad = 1
  end
end
if $bad = 1
  echo "aaf_loop: a figure could not be measured; no pm_deg printed"
  quit 1
end
echo "pm_deg = $pmmin"
.endc
.end
