* noise_aaf: the prefilter's output noise at ins, fast mode, one corner (truldi.noise)
* truldi.noise runs this body after the corner's header and cells (and spice/aaf.sp where the cells
* hold no drawn prefilter); it writes aaf.raw, the density at ins from 1 kHz to 10 GHz with the
* density referred to the source. The source's 1 kOhm is noiseless: its noise is the source's own.
.option num_threads=1

Vdd vdd 0 dc {vdd} ac 0
Vag agnd 0 {vdd/2}
Rrg range 0 10k noisy=0
xbias range vbn vbp vcn vcp vdd 0 bias

* source at agnd through 1 kOhm; the input branch's 11 units hang on ins as in phase 1
Vsrc src agnd dc 0 ac 1
Rsrc src in 1k noisy=0
xaaf in ins range agnd vbn vdd 0 aaf
xcin ins agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=11 m=11

.control
set num_threads=1
set filetype=ascii
option sparse
op
let ins_op = v(ins) - v(agnd)
if abs(ins_op) > 0.05
  echo "noise_aaf: ins sits $&ins_op V from agnd"
  quit 1
end
noise v(ins,agnd) Vsrc dec 20 1k 10G
setplot noise1
write aaf.raw onoise_spectrum inoise_spectrum
quit 0
.endc
.end
