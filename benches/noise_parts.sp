* noise_parts: switch resistance, MIM unit capacitance and the bias's own noise at one corner (truldi.noise)
* truldi.noise runs this body after the corner's header and cells; it writes in the run folder:
*   parts.raw  the switch's on-resistance and the MIM unit's capacitance (operating point and 465 kHz)
*   bias.raw   integrated noise on vbn over the band, with each device's part (the res_high_po R1 among them)
.option num_threads=1

Vdd vdd 0 dc {vdd} ac 0
Vag agnd 0 {vdd/2}
Rrg range 0 10k noisy=0
xbias range vbn vbp vcn vcp vdd 0 bias

* one closed tgate at agnd, 1 mV across
xtg agnd ts vdd 0 vdd 0 tgate
Vts tsx ts dc 1m
Vtsx tsx agnd dc 0

* one MIM unit as drawn in the resonators
Vcu cu agnd dc 0 ac 1
xcu cu agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.control
set num_threads=1
set filetype=ascii
option sparse
op
let rsw_ohm = abs(1m/i(vts))
let vbn_op = v(vbn)
ac lin 1 465k 465k
let unit_ff = abs(i(vcu))/(2*pi*465k)*1e15
let rsw_ohm = op1.rsw_ohm
let vbn_op = op1.vbn_op
write parts.raw rsw_ohm unit_ff vbn_op
alter vcu acmag=0

* input source of the noise run: the supply (only the output noise is read)
alter vdd acmag=1
noise v(vbn) vdd lin 31 450k 480k 1
write bias.raw all
.endc
.end
