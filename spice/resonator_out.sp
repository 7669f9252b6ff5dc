* resonator_out: the shunt resonator of Truldi (C2 and L2 integrators) with its finite-gain compensation.
* Hand-written level above the leaf cells (ota, buffer, tgate). Capacitors are cap_mim_m3_1 units of
* 3 x 3 um (19.85 fF); the counts are truldi.design.UNITS (tests/test_design.py checks that they agree).
*
* C2 integrator (out v2, the filter output) transfers in phase 1 and holds in phase 2; L2 integrator
* (out l2o) transfers in phase 2 and holds in phase 1. The state of L2 is negated (truldi.design.FLIP),
* so that this resonator has the form of resonator_in: L2 takes v2 through an inverting branch, C2 takes
* l2o through a non-inverting one. Branch rules and the compensation as in resonator_in: buffer bufl
* copies vgl and bufc copies vgc, each wired to its virtual ground for good; Cc charges to vgl in
* phase 1 and pushes that charge into vgc in phase 2. Cc thus senses the L2 integrator and injects
* into the C2 (output) integrator, the orientation of design review R5. The input capacitors of C2
* rest on bufc, so its offset reaches the output too (truldi.design.offset_gains).
* Every switch that lands on a buffer output is two tgates in parallel (the *_b2 instances), and so is
* each of Cc's four: half the resistance, so that a resting capacitor's kick settles within the phase
* (design review R12, buffer_loop) and Cc's switches meet a third of the OTA's closed-loop time
* constant at ss_cold (tgate_check).
* The block is drawn (layout/resonators.tcl): its wires come from the extraction (make layout), so
* this netlist carries no estimated wire loads; it is the LVS reference of the layout.
*
* Ports: i1 v2 agnd p1 p1b p2 p2b vbn vbp vcn vcp vdd vss
.subckt resonator_out i1 v2 agnd p1 p1b p2 p2b vbn vbp vcn vcp vdd vss

* ---- C2 integrator: OTA, Ck3 = 143 units (2.84 pF) ----
xotac agnd vgc v2 vbn vbp vcn vcp vdd vss ota
xck3 vgc v2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=143 m=143
* (3,1) coupling from i1, non-inverting, 3 units (0.021 Ck3)
xc31 t31 b31 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=3 m=3
xs31_a t31 vgc p1 p1b vdd vss tgate
xs31_b t31 boc p2 p2b vdd vss tgate
xs31_b2 t31 boc p2 p2b vdd vss tgate
xs31_c b31 i1 p2 p2b vdd vss tgate
xs31_d b31 agnd p1 p1b vdd vss tgate
* (3,4) loop from L2 (negated state), non-inverting, 61 units (0.427 Ck3)
xc34 t34 b34 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=61 m=61
xs34_a t34 vgc p1 p1b vdd vss tgate
xs34_b t34 boc p2 p2b vdd vss tgate
xs34_b2 t34 boc p2 p2b vdd vss tgate
xs34_c b34 l2o p2 p2b vdd vss tgate
xs34_d b34 agnd p1 p1b vdd vss tgate
* (3,3) bilinear load termination RL, inverting own-output branch, 4 units (0.028 Ck3);
*       Ck3 already carries the -G/2 of the bilinear form
xc33 t33 b33 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=4 m=4
xs33_a t33 vgc p1 p1b vdd vss tgate
xs33_b t33 boc p2 p2b vdd vss tgate
xs33_b2 t33 boc p2 p2b vdd vss tgate
xs33_c b33 v2 p1 p1b vdd vss tgate
xs33_d b33 agnd p2 p2b vdd vss tgate

* ---- L2 integrator: OTA, Ck4 = 137 units (2.72 pF) ----
xotal agnd vgl l2o vbn vbp vcn vcp vdd vss ota
xck4 vgl l2o sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=137 m=137
* (4,3) loop from v2, inverting (negated state), 125 units (0.912 Ck4)
xc43 t43 b43 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=125 m=125
xs43_a t43 vgl p2 p2b vdd vss tgate
xs43_b t43 bol p1 p1b vdd vss tgate
xs43_b2 t43 bol p1 p1b vdd vss tgate
xs43_c b43 v2 p2 p2b vdd vss tgate
xs43_d b43 agnd p1 p1b vdd vss tgate

* ---- finite-gain compensation: one buffer on each virtual ground, Cc and four switches ----
xbufl vgl bol vbn vdd vss buffer
xbufc vgc boc vbn vdd vss buffer
* Cc = 213 units (4.23 pF, 1.49 Ck3): the design module's value, as in resonator_in
xcc tcc bcc sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=213 m=213
xscc_a tcc bol p1 p1b vdd vss tgate
xscc_a2 tcc bol p1 p1b vdd vss tgate
xscc_b tcc vgc p2 p2b vdd vss tgate
xscc_b2 tcc vgc p2 p2b vdd vss tgate
xscc_c bcc agnd p1 p1b vdd vss tgate
xscc_c2 bcc agnd p1 p1b vdd vss tgate
xscc_d bcc boc p2 p2b vdd vss tgate
xscc_d2 bcc boc p2 p2b vdd vss tgate

.ends resonator_out
