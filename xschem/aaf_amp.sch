v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l6 lab=d2}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l8 lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M6 W=20 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l12 lab=d2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=28 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=d1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l16 lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M2 W=28 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l17 lab=d2}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l20 lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M5 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 70 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 170 130 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 170 100 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 130 100 0 0 {name=l24 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M7 W=10 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 70 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 720 130 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l28 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=Cc model=cap_mim_m3_1 W=3 L=3 MF=60 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l29 lab=d2}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l30 lab=z}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=Rz W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l31 lab=z}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l32 lab=out}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l33 lab=vss}
C {devices/code_shown.sym} -400 400 0 0 {name=reasons only_toplevel=false value="
* Sizes and their reasons (aaf_amp)
* Bias unit (bias cell): a sink nfet W=2 L=1 at vbn carries I_U = 10 uA fast, 5 uA slow.
* Supply current 7 I_U: 73 uA fast, 36 uA slow at tt.
* M1 M2  lvt W=28 (4 x 7) L=0.5: 10 uA each in weak inversion, gm 0.23 mS (gm/Id 23); Vgs 0.54 V at tt leaves
*        the tail 0.36 V, so it stays near saturation with the input at agnd - 0.25 V at ss_cold.
* M3 M4  pfet_01v8_lvt W=4 L=0.5: the first stage's output sits at vdd - 0.6 V, above the pair's gates at
*        agnd + 0.25 V; a standard pfet's Vsg, about 1 V cold, would push M2 into triode there.
* M5     2 sink units W=4 L=1 nf=2: tail 20 uA.
* M6     pfet_01v8_lvt W=20 L=0.5 nf=4: five times M4 at M4's current density, so the mirror balances at 50 uA;
*        gm 0.43 mS against the hold capacitor, the sampled one and the wire (about 1.4 pF) sets the output pole.
* M7     5 sink units W=10 L=1 nf=5: 50 uA, class A; the section's resistors and C1 take a few uA.
* Cc     60 MIM units (1.19 pF): crossover about 25 MHz fast at tt. A MIM Cc tracks the filter's capacitors and the
*        pair's gm tracks the bias resistor, so the amplifier's share of each section's f0 and Q holds over corners.
* Rz     res_high_po W=0.69 L=10 (about 5.2 kOhm): its zero near the crossover takes back the output pole's phase;
*        aaf_loop's least phase margin is 71 deg (section b, slow, ff_cold), 67 deg with L=8.
"}
T {aaf_amp: two-stage Miller amplifier with a class-A output, the prefilter's unity-gain follower; device reasons in the code block} -400 -450 0 0 0.25 0.25 {}
