* noise_amps: .noise of each integrator OTA and each buffer in its phase configurations, fast mode (truldi.noise)
* truldi.noise runs this body after the corner's header and cells and noise_loads.inc (its .param lines:
* each OTA case's ck, cin and cl from truldi.loads, each buffer's Cc and resting capacitance and the
* switch resistance rsw measured by noise_parts).
* Every case runs twice, on the bias lines (n) and on quiet copies of them (q), so that the bias's part
* is the difference. For each case C and copy X it writes noise_X_C.raw, the output and input-referred
* noise densities from 1 kHz to 10 GHz; ac_C.raw holds each buffer's transfer to s, and op.raw every
* output's operating point.
.option num_threads=1

* OTA in one integrator and phase: ck feedback, cin on the virtual ground, cl on the output;
* ldc closes the loop for the operating point only (open above a few Hz)
.subckt ota_case inp out vbn vbp vcn vcp vdd vss agnd ck=1p cin=1p cl=1p
xota inp g out vbn vbp vcn vcp vdd vss ota
cf out g {ck}
cg g agnd {cin}
cl out vss {cl}
ldc out g 1e9
.ends

* buffer in its hold phase: Cc behind two switches (rsw), the resting top plates behind their top
* and bottom switches (1.5 rsw); s is the capacitance-weighted mean of the two plates, the one voltage
* that the charge model gives the buffer. The switch resistors are noiseless: their noise is the
* sampled kT/C, counted apart.
.subckt buffer_case in s vbn vdd vss agnd rsw=1k ccc=1p crest=1p
xbuf in out vbn vdd vss buffer
rcc out ncc {rsw} noisy=0
c_cc ncc agnd {ccc}
rrest out nrest {1.5*rsw} noisy=0
c_rest nrest agnd {crest}
bsum s agnd v = {ccc/(ccc + crest)}*v(ncc, agnd) + {crest/(ccc + crest)}*v(nrest, agnd)
.ends

Vdd vdd 0 {vdd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 10 noisy=0
Rrg range 0 10k noisy=0

* one bias cell a phase, each loaded as in the filter: four OTAs and four buffers
xbias1 range vbn1 vbp1 vcn1 vcp1 vdd 0 bias
xbias2 range vbn2 vbp2 vcn2 vcp2 vdd 0 bias

* quiet copies of bias 1's lines: noiseless 1 GOhm into 1 F, the same voltage at DC
rqn vbn1 vbnq 1g noisy=0
cqn vbnq 0 1
rqp vbp1 vbpq 1g noisy=0
cqp vbpq 0 1
rqcn vcn1 vcnq 1g noisy=0
cqcn vcnq 0 1
rqcp vcp1 vcpq 1g noisy=0
cqcp vcpq 0 1

* OTA cases on the bias lines; vn_C is the input source of case C
vn_l1_1 agnd in_l1_1 dc 0 ac 0
xn_l1_1 in_l1_1 on_l1_1 vbn1 vbp1 vcn1 vcp1 vdd 0 agnd ota_case ck={ck_l1_1} cin={cin_l1_1} cl={cl_l1_1}
vn_c1_1 agnd in_c1_1 dc 0 ac 0
xn_c1_1 in_c1_1 on_c1_1 vbn1 vbp1 vcn1 vcp1 vdd 0 agnd ota_case ck={ck_c1_1} cin={cin_c1_1} cl={cl_c1_1}
vn_c2_1 agnd in_c2_1 dc 0 ac 0
xn_c2_1 in_c2_1 on_c2_1 vbn1 vbp1 vcn1 vcp1 vdd 0 agnd ota_case ck={ck_c2_1} cin={cin_c2_1} cl={cl_c2_1}
vn_l2_1 agnd in_l2_1 dc 0 ac 0
xn_l2_1 in_l2_1 on_l2_1 vbn1 vbp1 vcn1 vcp1 vdd 0 agnd ota_case ck={ck_l2_1} cin={cin_l2_1} cl={cl_l2_1}
vn_l1_2 agnd in_l1_2 dc 0 ac 0
xn_l1_2 in_l1_2 on_l1_2 vbn2 vbp2 vcn2 vcp2 vdd 0 agnd ota_case ck={ck_l1_2} cin={cin_l1_2} cl={cl_l1_2}
vn_c1_2 agnd in_c1_2 dc 0 ac 0
xn_c1_2 in_c1_2 on_c1_2 vbn2 vbp2 vcn2 vcp2 vdd 0 agnd ota_case ck={ck_c1_2} cin={cin_c1_2} cl={cl_c1_2}
vn_c2_2 agnd in_c2_2 dc 0 ac 0
xn_c2_2 in_c2_2 on_c2_2 vbn2 vbp2 vcn2 vcp2 vdd 0 agnd ota_case ck={ck_c2_2} cin={cin_c2_2} cl={cl_c2_2}
vn_l2_2 agnd in_l2_2 dc 0 ac 0
xn_l2_2 in_l2_2 on_l2_2 vbn2 vbp2 vcn2 vcp2 vdd 0 agnd ota_case ck={ck_l2_2} cin={cin_l2_2} cl={cl_l2_2}

* buffers on the bias lines: the L buffers hold in phase 1, the C buffers in phase 2; the idle two
* on each bias cell carry no load (their switches are open)
vn_bufl_in agnd in_bufl_in dc 0 ac 0
xn_bufl_in in_bufl_in on_bufl_in vbn1 vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufl_in} crest={crest_bufl_in}
vn_bufl_out agnd in_bufl_out dc 0 ac 0
xn_bufl_out in_bufl_out on_bufl_out vbn1 vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufl_out} crest={crest_bufl_out}
xidle_c_in agnd idle_c_in vbn1 vdd 0 buffer
xidle_c_out agnd idle_c_out vbn1 vdd 0 buffer
vn_bufc_in agnd in_bufc_in dc 0 ac 0
xn_bufc_in in_bufc_in on_bufc_in vbn2 vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufc_in} crest={crest_bufc_in}
vn_bufc_out agnd in_bufc_out dc 0 ac 0
xn_bufc_out in_bufc_out on_bufc_out vbn2 vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufc_out} crest={crest_bufc_out}
xidle_l_in agnd idle_l_in vbn2 vdd 0 buffer
xidle_l_out agnd idle_l_out vbn2 vdd 0 buffer

* the same cases on the quiet lines
vq_l1_1 agnd iq_l1_1 dc 0 ac 0
xq_l1_1 iq_l1_1 oq_l1_1 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_l1_1} cin={cin_l1_1} cl={cl_l1_1}
vq_c1_1 agnd iq_c1_1 dc 0 ac 0
xq_c1_1 iq_c1_1 oq_c1_1 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_c1_1} cin={cin_c1_1} cl={cl_c1_1}
vq_c2_1 agnd iq_c2_1 dc 0 ac 0
xq_c2_1 iq_c2_1 oq_c2_1 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_c2_1} cin={cin_c2_1} cl={cl_c2_1}
vq_l2_1 agnd iq_l2_1 dc 0 ac 0
xq_l2_1 iq_l2_1 oq_l2_1 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_l2_1} cin={cin_l2_1} cl={cl_l2_1}
vq_l1_2 agnd iq_l1_2 dc 0 ac 0
xq_l1_2 iq_l1_2 oq_l1_2 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_l1_2} cin={cin_l1_2} cl={cl_l1_2}
vq_c1_2 agnd iq_c1_2 dc 0 ac 0
xq_c1_2 iq_c1_2 oq_c1_2 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_c1_2} cin={cin_c1_2} cl={cl_c1_2}
vq_c2_2 agnd iq_c2_2 dc 0 ac 0
xq_c2_2 iq_c2_2 oq_c2_2 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_c2_2} cin={cin_c2_2} cl={cl_c2_2}
vq_l2_2 agnd iq_l2_2 dc 0 ac 0
xq_l2_2 iq_l2_2 oq_l2_2 vbnq vbpq vcnq vcpq vdd 0 agnd ota_case ck={ck_l2_2} cin={cin_l2_2} cl={cl_l2_2}
vq_bufl_in agnd iq_bufl_in dc 0 ac 0
xq_bufl_in iq_bufl_in oq_bufl_in vbnq vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufl_in} crest={crest_bufl_in}
vq_bufl_out agnd iq_bufl_out dc 0 ac 0
xq_bufl_out iq_bufl_out oq_bufl_out vbnq vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufl_out} crest={crest_bufl_out}
vq_bufc_in agnd iq_bufc_in dc 0 ac 0
xq_bufc_in iq_bufc_in oq_bufc_in vbnq vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufc_in} crest={crest_bufc_in}
vq_bufc_out agnd iq_bufc_out dc 0 ac 0
xq_bufc_out iq_bufc_out oq_bufc_out vbnq vdd 0 agnd buffer_case rsw={rsw} ccc={ccc_bufc_out} crest={crest_bufc_out}

.control
set num_threads=1
set filetype=ascii
* the sparse solver: KLU breaks .noise
option sparse
op
write op.raw all
* a noise run writes no plot unless its input source has an AC magnitude
foreach c l1_1 c1_1 c2_1 l2_1 l1_2 c1_2 c2_2 l2_2 bufl_in bufl_out bufc_in bufc_out
  foreach x n q
    alter v{$x}_$c acmag=1
    noise v(o{$x}_$c, agnd) v{$x}_$c dec 50 1k 10g
    alter v{$x}_$c acmag=0
    setplot previous
    write noise_{$x}_{$c}.raw frequency onoise_spectrum inoise_spectrum
  end
end
* each buffer's transfer from its input to s, through which an OTA's noise reaches the resting capacitors
foreach c bufl_in bufl_out bufc_in bufc_out
  alter vn_$c acmag=1
  ac dec 50 1k 10g
  alter vn_$c acmag=0
  write ac_{$c}.raw frequency v(on_$c) v(in_$c) v(agnd)
end
.endc
.end
