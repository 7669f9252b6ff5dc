* aaf_scales: the prefilter's res_high_po and cap_mim_m3_1 at one corner, at their drawn sizes
* Included by the deck that truldi.alias writes into the run folder, after $SIGNOFF_HEADER and one
* .param line of the sizes in um (rw, rl: the resistor; cw, cl: the capacitor unit).
* Printed, one line (truldi.alias reads it):
*   aaf_scales r_ohm R c_ff C     R from 0.1 V at DC, C from the current at 1 MHz
* Any figure not found ends the run with quit 1.

vr ra 0 dc 0.1
xr ra 0 0 sky130_fd_pr__res_high_po w={rw} l={rl}
vc ca 0 dc 0 ac 1
xc ca 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}

.control
set num_threads=1
op
if $#plots < 2
  echo "aaf_scales: no operating point"
  quit 1
end
let r = 0.1 / (-i(vr))
ac lin 1 1meg 1meg
if $#plots < 3
  echo "aaf_scales: no AC run"
  quit 1
end
let cap = mag(i(vc)) / (2 * pi * 1e6) * 1e15
echo "aaf_scales r_ohm $&op1.r c_ff $&cap"
quit 0
.endc
