* resonator_in: the series resonator of Truldi (L1 and C1 integrators) with its finite-gain compensation.
* Hand-written level above the leaf cells (ota, buffer, tgate). Capacitors are cap_mim_m3_1 units of
* 3 x 3 um (19.85 fF); the counts are truldi.design.UNITS (tests/test_design.py checks that they agree).
*
* L1 integrator (out i1) transfers in phase 2 and holds in phase 1; C1 integrator (out c1o) transfers in
* phase 1 and holds in phase 2. Input branches are stray-insensitive: top plate (c0) to the virtual ground
* in the transfer phase, bottom plate (c1) on the source or agnd.
*   inverting branch:     bottom plate on the source in the transfer phase, on agnd in the other;
*   non-inverting branch: bottom plate samples the source in the other phase, on agnd in the transfer.
* Compensation (truldi/design.py, module text): buffer bufl copies vgl and bufc copies vgc, each wired
* to its virtual ground for good (no switch on a buffer input, design review R13 and R14). Every input
* capacitor's top plate rests on its integrator's buffer while that integrator holds (complete charge
* transfer); Cc charges to vgl in phase 1 (top plate on bufl, bottom plate on agnd) and pushes that
* charge into vgc in phase 2 (top plate on vgc, bottom plate on bufc).
* Every switch that lands on a buffer output is two tgates in parallel (the *_b2 instances), and so is
* each of Cc's four: half the resistance, so that a resting capacitor's kick settles within the phase
* (design review R12, buffer_loop) and Cc's switches meet a third of the OTA's closed-loop time
* constant at ss_cold (tgate_check).
* The block is drawn (layout/resonators.tcl): its wires come from the extraction (make layout), so
* this netlist carries no estimated wire loads; it is the LVS reference of the layout.
*
* Ports: in v2 i1 agnd p1 p1b p2 p2b vbn vbp vcn vcp vdd vss
.subckt resonator_in in v2 i1 agnd p1 p1b p2 p2b vbn vbp vcn vcp vdd vss

* ---- L1 integrator: OTA, Ck1 = 166 units (3.30 pF) ----
xotal agnd vgl i1 vbn vbp vcn vcp vdd vss ota
xck1 vgl i1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=166 m=166
* (1,in) input, non-inverting, 11 units (0.066 Ck1): 0 dB at the centre
xc1in t1in b1in sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=11 m=11
xs1in_a t1in vgl p2 p2b vdd vss tgate
xs1in_b t1in bol p1 p1b vdd vss tgate
xs1in_b2 t1in bol p1 p1b vdd vss tgate
xs1in_c b1in in p1 p1b vdd vss tgate
xs1in_d b1in agnd p2 p2b vdd vss tgate
* (1,2) loop from C1, inverting, 107 units (0.645 Ck1)
xc12 t12 b12 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=107 m=107
xs12_a t12 vgl p2 p2b vdd vss tgate
xs12_b t12 bol p1 p1b vdd vss tgate
xs12_b2 t12 bol p1 p1b vdd vss tgate
xs12_c b12 c1o p2 p2b vdd vss tgate
xs12_d b12 agnd p1 p1b vdd vss tgate
* (1,3) coupling from v2, inverting, 6 units (0.036 Ck1)
xc13 t13 b13 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=6 m=6
xs13_a t13 vgl p2 p2b vdd vss tgate
xs13_b t13 bol p1 p1b vdd vss tgate
xs13_b2 t13 bol p1 p1b vdd vss tgate
xs13_c b13 v2 p2 p2b vdd vss tgate
xs13_d b13 agnd p1 p1b vdd vss tgate
* (1,1) bilinear source termination RS, inverting own-output branch, 4 units (0.024 Ck1);
*       Ck1 already carries the -G/2 of the bilinear form
xc11 t11 b11 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=4 m=4
xs11_a t11 vgl p2 p2b vdd vss tgate
xs11_b t11 bol p1 p1b vdd vss tgate
xs11_b2 t11 bol p1 p1b vdd vss tgate
xs11_c b11 i1 p2 p2b vdd vss tgate
xs11_d b11 agnd p1 p1b vdd vss tgate

* ---- C1 integrator: OTA, Ck2 = 129 units (2.56 pF) ----
xotac agnd vgc c1o vbn vbp vcn vcp vdd vss ota
xck2 vgc c1o sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=129 m=129
* (2,1) loop from L1, non-inverting, 77 units (0.597 Ck2)
xc21 t21 b21 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=77 m=77
xs21_a t21 vgc p1 p1b vdd vss tgate
xs21_b t21 boc p2 p2b vdd vss tgate
xs21_b2 t21 boc p2 p2b vdd vss tgate
xs21_c b21 i1 p2 p2b vdd vss tgate
xs21_d b21 agnd p1 p1b vdd vss tgate

* ---- finite-gain compensation: one buffer on each virtual ground, Cc and four switches ----
xbufl vgl bol vbn vdd vss buffer
xbufc vgc boc vbn vdd vss buffer
* Cc = 266 units (5.28 pF, 2.06 Ck2): the design module's value (truldi.design.best_cc) with the
* drawn virtual-ground parasitics CPAR and each buffer's gate on its virtual ground
xcc tcc bcc sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=266 m=266
xscc_a tcc bol p1 p1b vdd vss tgate
xscc_a2 tcc bol p1 p1b vdd vss tgate
xscc_b tcc vgc p2 p2b vdd vss tgate
xscc_b2 tcc vgc p2 p2b vdd vss tgate
xscc_c bcc agnd p1 p1b vdd vss tgate
xscc_c2 bcc agnd p1 p1b vdd vss tgate
xscc_d bcc boc p2 p2b vdd vss tgate
xscc_d2 bcc boc p2 p2b vdd vss tgate

.ends resonator_in
