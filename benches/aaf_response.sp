* aaf_response: AC response of each prefilter section from `in`, fast or slow mode (rng)
* The prefilter (spice/aaf.sp) as in aaf_alias, fed through the source's 1 kOhm, biased by the drawn bias
* block, with the hold capacitor and no sampler (the branch's mean load, 11 units at fclk, is about 1 MOhm). The
* post script (truldi.aafresponse) reads aaf_sections.txt: frequency, v(a)/v(in) and v(ins)/v(a), each
* as its real and imaginary parts, and fits a pair of poles to each section. This bench has no row: it
* gives the fitted sections that truldi.aaf.REALISED records.
.param rng=0
.include ../spice/aaf.sp
.include ../build/xschem/bias.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/aaf_amp.spice
.option num_threads=1

vdd vdd 0 {vdd}
vag agns 0 {vdd/2}
rag agns agnd 10
cag agnd 0 1n
vrng rngs 0 {rng*vdd}
rrng rngs range 1k
xbias range vbn vbp vcn vcp vdd 0 bias
vsrc src agnd dc 0 ac 1
rin src in 1k
xdut in ins range agnd vbn vdd 0 aaf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1e3 30meg
let ha = v(xdut.a)/v(in)
let hb = v(ins)/v(xdut.a)
wrdata aaf_sections.txt ha hb
quit 0
.endc
.end
