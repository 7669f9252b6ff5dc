* aaf_input: the filter's input load, the prefilter's impedance at in from an AC run (closing/system.toml)
.param rng=0
.include ../spice/aaf.sp
.include ../build/xschem/bias.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/aaf_amp.spice
.option num_threads=1

vdd vdd 0 {vdd}
vag agnd 0 {vdd/2}
vrng range 0 {rng*vdd}
xbias range vbn vbp vcn vcp vdd 0 bias
vsrc src agnd dc 0 ac 1
vsense src in 0
xdut in ins range agnd vbn vdd 0 aaf
xcin ins agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=11 m=11

.control
set num_threads=1
op
if $#plots < 2
  echo "aaf_input: no operating point"
  quit 1
end
let idc = abs(i(vsense))*1e6
echo "in_dc_ua = $&idc"
ac lin 1 {465e3/(1+rng)} {465e3/(1+rng)}
let z = 1/i(vsense)
let zmag = mag(z)/1e3
let zph = phase(z)*180/pi
let cpar = imag(1/z)/(2*pi*frequency)*1e12
let rpar = 1/real(1/z)/1e3
echo "zin_fc_kohm = $&zmag"
echo "zin_fc_deg = $&zph"
echo "zin_fc_rpar_kohm = $&rpar"
echo "zin_fc_cpar_pf = $&cpar"
quit 0
.endc
.end
