* aaf_alias: the prefilter ahead of resonator_in's input branch, a tone at fc and at each image k fclk -+ fc
*
* The prefilter (spice/aaf.sp) is fed through the source's 1 kOhm, biased by the drawn bias block and its
* input branch is clocked by the drawn clkgen, as in the filter. The branch is resonator_in's (c1in, 11
* units, and its switches, the doubled top-plate switch xs1in_b2 included), with the top plate's rest
* nodes vgl and bol held at agnd by ideal sources.
* Five transients, one a tone, each of equal amplitude: fc, fclk - fc, fclk + fc, 2 fclk - fc, 2 fclk + fc.
* Each tone rises under a raised-cosine envelope over its first six clocks, so that it excites the
* prefilter's poles little. The tone at fc runs 45 clocks (nfc) and each image 24 (nimg); the post script
* (truldi.aafbench) fits the last 20 and 10 samples, which lie within 0.005 dB and 0.1 dB of the same
* fits on longer runs at tt, ss_cold and ff_cold (doc/aaf.md). trtol = 20 takes a third fewer time points
* than the default and moves the figures by under 0.03 dB (doc/aaf.md). The images at 2 fclk -+ fc take a
* step of a 120th of their period, not a 40th: at ss_hot a 40th read them 5 to 13 dB above an AC run of
* the same circuit, and with them the worst image (doc/aaf.md).
* The post script reads aaf_toneI.txt (I = 0 to 4 in that order): time, v(in) and v(ins) less agnd, the
* input capacitor's voltage (bottom plate less top plate), p1, p2 and the prefilter's own supply current.
* After the tones the deck measures the prefilter's parts for the model (benches/aaf_parts.inc) and prints
* them as aaf_parts and aaf_follower lines, which the post script reads from its log.
.param rng=0
.param fclk={4.65e6/(1+rng)}
.param tclk={1/fclk}
.param ftone={fclk/10}
.param amp=0.1
.param nfc=45
.param nimg=24
.param nramp=6
.param tramp={nramp*tclk}
.csparam rng={rng} nfc={nfc} nimg={nimg} vddv={vdd}
.include ../spice/aaf.sp
.include ../build/xschem/clkgen.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/aaf_amp.spice
.include aaf_parts.inc
.option num_threads=1 klu
.option reltol=1e-4 abstol=1e-12 vntol=1e-7 trtol=20

vdd vdd 0 {vdd}
* the prefilter's own supply
vdda vdd vdda 0
* analog ground at half the supply through a real source impedance, decoupled
vag agns 0 {vdd/2}
rag agns agnd 10
cag agnd 0 1n
* clock: 1 ns edges through 50 Ohm, low at t = 0; range through 1 kOhm
vclk clks 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vrng rngs 0 {rng*vdd}
rrng rngs range 1k
xclk clk p1 p1b p2 p2b vdd 0 clkgen
xbias range vbn vbp vcn vcp vdd 0 bias

* tone through the source's 1 kOhm
btone src 0 v = {vdd/2} + {amp}*(time < {tramp} ? 0.5 - 0.5*cos(3.141592653589793*time/{tramp}) : 1)
+ *sin(6.283185307179586*{ftone}*time)
rin src in 1k
xdut in ins range agnd vbn vdda 0 aaf

* input branch of resonator_in
vvgl vgl agnd 0
vbol bol agnd 0
xc1in t1in b1in sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=11 m=11
xs1in_a t1in vgl p2 p2b vdd 0 tgate
xs1in_b t1in bol p1 p1b vdd 0 tgate
xs1in_b2 t1in bol p1 p1b vdd 0 tgate
xs1in_c b1in ins p1 p1b vdd 0 tgate
xs1in_d b1in agnd p2 p2b vdd 0 tgate

.save v(in) v(ins) v(agnd) v(b1in) v(t1in) v(p1) v(p2) i(vdda)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no transient fallback for an operating point: one that does not converge is an error
optran 1 1 1 0 10u 0
let fclkv = 4.65e6/(1 + rng)
let fcv = fclkv/10
* tone i: fc (i = 0), then k fclk - fc and k fclk + fc for k = 1 (i = 1, 2) and k = 2 (i = 3, 4)
foreach i 0 1 2 3 4
  setplot const
  destroy all
  let kk = floor(($i + 1)/2)
  let sg = 2*($i - 2*kk) + 1
  let fv = kk*fclkv + sg*fcv
  let tstop = nimg/fclkv
  if $i = 0
    let tstop = nfc/fclkv
  end
  alterparam ftone = $&fv
  reset
  * largest step 5 ns, and at least 40 steps a period of the tone (120 for k = 2)
  let tmax = 1/(40*fv)
  if kk = 2
    let tmax = 1/(120*fv)
  end
  if tmax > 5n
    let tmax = 5n
  end
  tran 1n $&tstop 0 $&tmax
  if $#plots < 2
    echo "aaf_alias: no transient for tone $i"
    quit 1
  end
  let vin = v(in) - v(agnd)
  let vins = v(ins) - v(agnd)
  let vcs = v(b1in) - v(t1in)
  let vp1 = v(p1)
  let vp2 = v(p2)
  let iaaf = i(vdda)
  wrdata aaf_tone{$i}.txt vin vins vcs vp1 vp2 iaaf
  let npts = length(time)
  echo "aaf_alias: tone $i at $&fv Hz written, $&npts time points"
  rusage time
end

* parts for the model: the segments, a unit and the follower at the first image, in each mode
setplot const
destroy all
save v(vbn) v(pin) v(pout) v(pag) i(vpra) i(vprb) i(vpcu) i(vpin)
foreach m 0 1
  setplot const
  let mode = rng
  if $m = 1
    let mode = 1 - rng
  end
  let vrange = mode*vddv
  let fm = 4.65e6/(1 + mode)*0.9
  set modes = $&mode
  set fms = $&fm
  alter vrng dc = $&vrange
  op
  if $#plots < 2
    echo "aaf_parts: no operating point in mode $modes"
    quit 1
  end
  let vb = v(vbn)
  alter vpvbn dc = $&vb
  destroy all
  op
  if $#plots < 2
    echo "aaf_parts: no operating point of the follower in mode $modes"
    quit 1
  end
  let ra = 0.1/(-i(vpra))
  let rb = 0.1/(-i(vprb))
  set ras = $&ra
  set rbs = $&rb
  alter vpin acmag=1
  alter vpcu acmag=1
  ac lin 1 $fms $fms
  let cu = mag(i(vpcu))/(2*pi*frequency)*1e15
  let k = (v(pout) - v(pag))/(v(pin) - v(pag))
  let kr = real(k)
  let ki = imag(k)
  let yr = real(-i(vpin))
  let yi = imag(-i(vpin))
  set cus = $&cu
  set krs = $&kr
  set kis = $&ki
  set yrs = $&yr
  set yis = $&yi
  alter vpin acmag=0
  alter vpcu acmag=0
  alter ipout acmag=1
  ac lin 1 $fms $fms
  let zr = real(v(pout) - v(pag))
  let zi = imag(v(pout) - v(pag))
  set zrs = $&zr
  set zis = $&zi
  alter ipout acmag=0
  if $m = 0
    echo "aaf_parts segment_a_ohm $ras segment_b_ohm $rbs unit_ff $cus"
  end
  echo "aaf_follower rng $modes f_hz $fms k $krs $kis z $zrs $zis y $yrs $yis"
  destroy all
end
quit 0
.endc
.end
