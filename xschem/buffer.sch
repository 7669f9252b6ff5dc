v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=90 L=2 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 W=90 L=2 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l8 lab=d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M1c W=84 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l10 lab=x1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l12 lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=M2c W=84 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l14 lab=x2}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l16 lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=90 L=0.35 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=x1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l18 lab=t}
C {devices/lab_pin.sym} 20 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l20 lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=90 L=0.35 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l21 lab=x2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l22 lab=t}
C {devices/lab_pin.sym} 320 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=M7 W=88 L=1 nf=44 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 120 0 1 {name=l25 lab=t}
C {devices/lab_pin.sym} 170 180 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 170 150 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 130 150 0 0 {name=l28 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l30 lab=pd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l32 lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l34 lab=vc}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l36 lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M6 W=1.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l37 lab=vc}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l38 lab=t}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l39 lab=vc}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l40 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l41 lab=pd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l44 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 1050 -150 0 0 {name=R1 W=5.73 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -180 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 1050 -120 0 1 {name=l46 lab=c0t}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l48 lab=c0t}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l49 lab=vss}
C {devices/code_shown.sym} 0 300 0 0 {name=s1 only_toplevel=false value="* buffer: unity-gain follower (out drives M2's gate inside the cell), the compensation amplifier that copies an
*   integrator's virtual ground (near agnd = vdd/2, moving by mV) onto Cc and the resting input capacitors.
*   Four in the filter, each wired to its virtual ground for good, so its input capacitance is part of that node.
* Topology: nfet_01v8_lvt pair M1 M2 with nfet_01v8_lvt cascodes M1c M2c, pfet_01v8_lvt mirror M3 M4. The cascode
*   gate vc is the tail node plus the Vsg of the diode M6, fed with one unit by M9 M8 M5, so it follows the input.
* Load, each branch through its own switch of two tgates (0.28 kOhm tt, 0.57 kOhm ss_cold): phase 1 (resonator_in's
*   bufl) Cc 4.92 pF (248 units) and 2.58 pF of resting top plates; phase 2 (its bufc) Cc's bottom plate in series
*   with the C1 virtual ground, and 1.53 pF; between phases only its own capacitance (switches open).
* Sizing event (design review R12): at the start of phase 1 c12's bottom plate swings 0.3 V while its top plate
*   and Cc land on the output, a kick of 30 to 70 mV. Cc's charge must be within about 5 uV of final at the end
*   of the usable phase (half a clock less 10 ns), fast and slow. Its error decays with Cc times the series of
*   the switches and 1/gm, so both the tail current and the output switches were raised.
* Budgets: phase margin >= 60 deg in every load case, both modes; gain error <= 0.7%; input capacitance under about
*   60 fF; offset sigma about 1.5 mV or less, systematic below 1.5 mV; at most 0.45 mA at tt fast.
* Current: 45 units from vbn (44 tail, 1 cascode bias): 0.436 mA tt, 0.332 ss_cold, 0.413 ss_hot, 0.458 ff_cold (fast).
* Why cascodes: a five-transistor pair of the area the input capacitance allows has A = gm/(gds_n + gds_p), about 65
*   (gain error 1.5%); with the pair cascoded A = gm2/gds4, about 500 at tt (3.81 mS / 7.7 uS).
* M1 M2   nfet_01v8_lvt W=90 (9 x 10) L=0.35: 207 uA each at tt (43 units: M6's unit returns through the tail),
*          gm 3.81 mS tt, 3.37 ss_cold, 3.22 ss_hot (near weak inversion). L=0.35 rather than 0.45 gives more gm at
*          less gate area: input capacitance 50 to 56 fF (at 0.45 and W=80 it rose to 57 to 59 fF with the new
*          current), kick error at ss_cold fast 11.3 uV against 13.5 (scratch runs). Area 31.5 um2: offset sigma about 1.34 mV,
*          scaled by area from 1.25 mV at 36 um2 (kit mismatch not rerun at this size).
* M1c M2c  nfet_01v8_lvt W=84 (12 x 7) L=0.5: cascodes, scaled with the current; they make the nmos side's output
*          resistance negligible and hold the pair's drains at vc - Vgs (pair Vds 0.24 to 0.30 V). vc - t must lie
*          in a window where both the pair and the cascodes stay saturated: 0.80 to 1.10 V (found at 28 units).
* M3 M4    pfet_01v8_lvt W=90 (6 x 15) L=2: mirror, scaled with the current; L=2 for output resistance (gds 7.7 uS at
*          207 uA); |Vgs| 0.88 to 0.97 V, close to out's drop vdd/2, so the two drain voltages match (systematic
*          offset -0.28 to +0.46 mV over corners and modes), and d1 = vdd - |Vgs| keeps M1c saturated (Vds 0.24 V,
*          Vdsat 0.08 V at ss_cold).
* M9       nfet_01v8 W=2 L=1 at vbn: one sink unit, the cascode bias current.
* M8 M5    pfet_01v8_lvt W=4 L=1: M9's unit mirrored 1:1 into vc; the bias does not depend on the main loop, so the
*          cell has no zero-current state (it starts with vbn).
* M6       pfet_01v8_lvt W=1.5 L=1, body on vc (own well): diode from vc to the tail node; vc - t 0.92 to 1.00 V fast,
*          inside the window above.
* M7       nfet_01v8 W=88 L=1 nf=44: 44 sink units, the tail (0.43 mA at tt); Vds 0.20 V at ss_cold. Twice the old
*          28 units (as design review R12 suggests) would exceed the 0.45 mA a buffer may draw.
* R1 C1    res_high_po W=5.73 L=4 (about 0.28 kOhm) in series with MIM 20 x 20 um (about 0.8 pF) on out: C1 sets the
*          crossover with the switches open (135 to 350 MHz), R1 puts a zero near 0.7 GHz that holds that case's
*          margin above 75 deg. A larger C1 costs settling: 35 x 35 um gave 81 ns at ss_cold fast (5 mV step).
* buffer_loop (signoff sim, four corners, schematic, run build/h_buffer/bl4): see doc/blocks.md. pm_deg 72.5 to 84.5
*   (least of phase 1, phase 2, switches open); kick_err_uv (Cc's voltage at the end of the phase, worse mode)
*   0.002 tt, 11.2 ss_cold, 1.4 ss_hot, 0.002 ff_cold (top plate 4.8 uV at ss_cold); gain_err_pct 0.23 to 0.35; offset_mv -0.28 to +0.46;
*   cin_ff 50.0 to 55.8; idd_ua 436 tt fast. At ss_cold fast Cc's bottom-plate switch (one tgate, 1.13 kOhm)
*   is the largest resistance left in the kick's path: doubled, it gave 1.5 uV (scratch run, pair W=80 L=0.45) but left filter_fast
*   at ss_cold unchanged, gain_db +0.148 against +0.150 (tt +0.130), so it stays one tgate."}
T {buffer: lvt pair with self-biased nmos cascodes in unity gain; device reasons in the code block s1 (also in the netlist)} -400 -450 0 0 0.25 0.25 {}
