* aaf: the anti-aliasing prefilter of Truldi, two unity-gain Sallen-Key sections (truldi/aaf.py)
* Capacitors are cap_mim_m3_1 units of 3 x 3 um (19.85 fF at tt); the counts and resistor lengths are
* truldi.aaf.DRAWN (tests/test_aaf.py checks that they agree). Each section's amplifier output is a port
* of its own (drv) beside the section's output node (out), so that a bench can open the loop there; the
* prefilter joins the two.
* The block is drawn (layout/aaf.tcl): its wires come from the extraction, so this netlist carries no
* estimated wire loads; it is the LVS reference of the layout.

* ---- section a: designed for Q 1.822 at 893.7 kHz (fast), set 2.2% low in f0 at tt ----
* mid, inp, s1 and s2 are ports so that a bench can load them with the drawn block's wiring
* (benches/aaf_loop.sp with benches/aaf_wires.inc); the prefilter leaves them inside.
.subckt aaf_section_a in out drv agnd range rangeb vbn vdd vss mid inp s1 s2
* R1 and R2: a matched pair, four segments each
xr1_1 in r1_1 vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr1_4 r1_3 mid vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr2_1 mid r2_1 vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
xr2_4 r2_3 inp vss sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
* C1 294 units, top plate on mid; C2 25 units, top plate on inp
xc1 mid out sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=370 m=370
xc2 inp agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=25 m=25
* slow mode: equal copies. C1's copy hangs from the output and reaches mid through a tgate (mid swings);
* C2's copy reaches agnd through one nfet, which is fully on there.
xc1s s1 out sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=370 m=370
xs1 s1 mid range rangeb vdd vss tgate
xc2s inp s2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=25 m=25
xs2 s2 range agnd vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
+ nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
* follower
xamp inp out drv vbn vdd vss aaf_amp
.ends aaf_section_a

* ---- section b: designed for Q 0.583 at 690.8 kHz (fast), set 2.2% low; drives ins and the hold capacitor ----
.subckt aaf_section_b in out drv agnd range rangeb vbn vdd vss mid inp s1 s2
* R1 and R2: a matched pair, four segments each
xr1_1 in r1_1 vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr1_4 r1_3 mid vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr2_1 mid r2_1 vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
xr2_4 r2_3 inp vss sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1
* C1 132 units, top plate on mid; C2 100 units, top plate on inp
xc1 mid out sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=141 m=141
xc2 inp agnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=100 m=100
* slow mode: equal copies, switched as in section a
xc1s s1 out sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=141 m=141
xs1 s1 mid range rangeb vdd vss tgate
xc2s inp s2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=100 m=100
xs2 s2 range agnd vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
+ nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
* hold capacitor: 50 units, five times the sampled 10, takes the input switch's kick
xch out vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=50 m=50
* follower
xamp inp out drv vbn vdd vss aaf_amp
.ends aaf_section_b

.subckt aaf in ins range agnd vbn vdd vss
* range's complement for the tgates of the C1 copies
xinvp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xinvn rangeb range vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xa in a a agnd range rangeb vbn vdd vss xa_mid xa_inp xa_s1 xa_s2 aaf_section_a
xb a ins ins agnd range rangeb vbn vdd vss xb_mid xb_inp xb_s1 xb_s2 aaf_section_b
.ends aaf
