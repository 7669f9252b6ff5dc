* bias_startup: start-up of the constant-gm bias from a supply ramp, both ranges, judged against the design currents
*
* Four copies of the bias cell:
*   xa0 (range = 0) and xa1 (range = 1) on the supply ramp: the cells under test, each with the load of the filter's
*       bias lines (2 pF on vbn, 1 pF on vbp, 0.5 pF on vcn and vcp, as MIM capacitors);
*   xd0 (range = 0) and xd1 (range = 1) on a steady supply, started by .nodeset on their core nodes (not by their own
*       start-up circuit): their currents are the design values at this corner. Each must lie within half and twice
*       the hand design value (10 uA range 0, 5 uA range 1), or the bench prints no figure. The window only rejects a
*       copy caught in the zero-current state: a constant-gm bias follows 1/R^2 and the mobility, and its current
*       moves by -32 to +60% over the crossings of the ranges (doc/crossings.md).
* Each copy drives four readers: an nfet unit (W=2 L=1) at vbn, a pfet unit (W=6 L=1) at vbp, and the cascoded units
* (nfet W=2 L=1 under W=2 L=0.5 at vcn; pfet W=6 L=1 under W=6 L=0.5 at vcp). Each reader's drain is held at half the
* supply through a 0 V ammeter.
* startup_us: the worst, over the eight readers of xa0 and xa1, of the time from the cell's supply crossing 95% of its
* final value until the current stays within 5% of its design value. If any current ends outside that band (or below
* half of its design value) the figure is the run length in us, which fails the row.
*
* The supply ramp {ramp} (1u or 100u) is set by the row; the default below is for a run by hand.
.param ramp=1u
.param tstop={ramp+40u}

* supply: a PWL from 0 to {vdd} over {ramp}, through 10 Ohm
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdda 10
* steady supply of the design-value copies
vsteady vddd 0 {vdd}
* reader drains at half of each supply
emida mida 0 vdda 0 0.5
emidd midd 0 vddd 0 0.5

* cells under test
xa0 0 vbna0 vbpa0 vcna0 vcpa0 vdda 0 bias
xa1 vdda vbna1 vbpa1 vcna1 vcpa1 vdda 0 bias
* design-value copies
xd0 0 vbnd0 vbpd0 vcnd0 vcpd0 vddd 0 bias
xd1 vddd vbnd1 vbpd1 vcnd1 vcpd1 vddd 0 bias
.nodeset v(xd0.nb)=0.75 v(xd0.pb)=0.55 v(xd1.nb)=0.75 v(xd1.pb)=0.55

* loads of the filter's bias lines on the cells under test: 4 OTAs and 2 buffers
* cap_mim_m3_1 at 2 fF/um2: 31.5 x 31.5 um = 2 pF, 22.2 x 22.2 = 1 pF, 15.7 x 15.7 = 0.5 pF
xcn0 vbna0 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcp0 vdda vbpa0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccn0 vcna0 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xccp0 vdda vcpa0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcn1 vbna1 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcp1 vdda vbpa1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccn1 vcna1 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xccp1 vdda vcpa1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* readers: one set per copy; the ammeters vt* (cells under test) and vd* (design-value copies) sit at top level,
* each current flowing into an nfet drain or out of a pfet drain
.subckt readers vbn vbp vcn vcp dn dp dnc dpc vdd vss
xn dn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc dnc vcn sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpc dpc vcp sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
xra0 vbna0 vbpa0 vcna0 vcpa0 dna0 dpa0 dnca0 dpca0 vdda 0 readers
xra1 vbna1 vbpa1 vcna1 vcpa1 dna1 dpa1 dnca1 dpca1 vdda 0 readers
xrd0 vbnd0 vbpd0 vcnd0 vcpd0 dnd0 dpd0 dncd0 dpcd0 vddd 0 readers
xrd1 vbnd1 vbpd1 vcnd1 vcpd1 dnd1 dpd1 dncd1 dpcd1 vddd 0 readers
vtn0 mida dna0 0
vtp0 dpa0 mida 0
vtnc0 mida dnca0 0
vtpc0 dpca0 mida 0
vtn1 mida dna1 0
vtp1 dpa1 mida 0
vtnc1 mida dnca1 0
vtpc1 dpca1 mida 0
vdn0 midd dnd0 0
vdp0 dpd0 midd 0
vdnc0 midd dncd0 0
vdpc0 dpcd0 midd 0
vdn1 midd dnd1 0
vdp1 dpd1 midd 0
vdnc1 midd dncd1 0
vdpc1 dpcd1 midd 0

.save v(vdda) i(vtn0) i(vtp0) i(vtnc0) i(vtpc0) i(vtn1) i(vtp1) i(vtnc1) i(vtpc1)
.save i(vdn0) i(vdp0) i(vdnc0) i(vdpc0) i(vdn1) i(vdp1) i(vdnc1) i(vdpc1)
.tran 20n {tstop} 0 20n
.option num_threads=1

.control
set num_threads=1
* no transient fallback for an operating point: one that does not converge is an error
optran 1 1 1 0 10u 0
run
let n = length(time)
let tend = time[n-1]
let runlen = tend/1u
* supply: its final value and the first time that it reaches 95% of it
let vfin = v(vdda)[n-1]
let t95 = vecmin(time + 1*(v(vdda) lt 0.95*vfin))
* design values: the steady copies at the end of the run, each within half and twice the hand design value
let refok = 1
let worst = 0
let dead = 0
foreach r n p nc pc
  foreach k 0 1
    let idsn = i(vd$r$k)[n-1]
    let ihand = 10u/(1 + $k)
    if (idsn lt 0.5*ihand) | (idsn gt 2*ihand)
      let refok = 0
      echo "bias_startup: design-value copy xd$k reader $r gives $&idsn A, outside half to twice $&ihand A"
    end
    let ratio = i(vt$r$k)/idsn
    let bad = abs(ratio - 1) gt 0.05
    let tlastbad = vecmax(bad*time)
    let tin = vecmin(time + 1*(time le tlastbad))
    let tset = tin - t95
    if ratio[n-1] lt 0.5
      let dead = 1
    end
    if bad[n-1] gt 0
      let dead = 1
    end
    if tset gt worst
      let worst = tset
    end
    let ifin = i(vt$r$k)[n-1]
    let tsus = tset/1u
    if bad[n-1] gt 0
      echo "bias_startup: copy xa$k reader $r ends at $&ifin A against $&idsn A, outside the 5% band"
    else
      echo "bias_startup: copy xa$k reader $r ends at $&ifin A against $&idsn A, in band from $&tsus us after 95% supply"
    end
  end
end
if refok
  if dead
    echo "startup_us = $&runlen"
  else
    let startup = worst/1u
    echo "startup_us = $&startup"
  end
else
  echo "bias_startup: no figure, a design-value copy is outside its range"
end
.endc
.end
