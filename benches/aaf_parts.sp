* aaf_parts: the prefilter's parts at one corner, for the model's own benches (truldi.aafparts)
* Included by the deck that truldi.aafparts writes into the run folder, after $SIGNOFF_HEADER,
* $SIGNOFF_NETLIST (bias, aaf_amp) and benches/aaf_parts.inc. The same measurement as the aaf_alias deck's
* after its tones, and the same printout: an aaf_parts line, then an aaf_follower line for each mode.
* Any figure not found ends the run with quit 1.

vdd vdd 0 {vdd}
vag agns 0 {vdd/2}
rag agns agnd 10
cag agnd 0 1n
vrng rngs 0 0
rrng rngs range 1k
xbias range vbn vbp vcn vcp vdd 0 bias
.csparam vddv={vdd}

.control
set num_threads=1
save v(vbn) v(pin) v(pout) v(pag) i(vpra) i(vprb) i(vpcu) i(vpin)
foreach m 0 1
  setplot const
  let mode = $m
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
