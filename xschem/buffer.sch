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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M3 W=14 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l4 lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M4 W=14 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l8 lab=d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=28 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=t}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=28 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 320 30 0 1 {name=l14 lab=t}
C {devices/lab_pin.sym} 320 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=M5 W=20 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 120 0 1 {name=l17 lab=t}
C {devices/lab_pin.sym} 170 180 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 170 150 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 130 150 0 0 {name=l20 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 550 30 0 1 {name=l22 lab=vss}
C {devices/code_shown.sym} 0 300 0 0 {name=s1 only_toplevel=false value="* buffer: five-transistor diff pair in unity gain (out drives M2's gate inside the cell): the compensation
* amplifier that copies an integrator's virtual ground onto Cc (about 3 pF through a 1 kOhm switch).
* Tail from vbn: 10 sink units, 0.1 mA fast, 0.05 mA slow.
* M1 M2  lvt W=28 (4 x 7) L=1: 50 uA each, gm about 0.6 mS; L=1 for gain (unity-gain error about 1.4% at tt,
*        budget 2%); Vgs about 0.6 V keeps M5 near saturation at agnd 0.85 V; input capacitance about 40 fF
*        (Cgs bootstrapped by the tail); sigma(dVt) = 5.5/sqrt(28) = 1.04 mV.
* M3 M4  pfet_01v8_lvt W=14 (2 x 7) L=2: |Vgs| about 0.95 V puts d1 near out (about vdd/2), which nulls the
*        systematic offset from unequal drain voltages (about -1 mV at tt); L=2 for output resistance;
*        sigma 5.9/sqrt(28) = 1.1 mV, about 0.4 mV at the input (gm ratio 0.35). Whole sigma 1.1 mV by hand;
*        30 samples of the kit's mismatch models at tt gave 1.73 mV, mean -1.0 mV.
* M5     10 sink units W=20 L=1: tail 100 uA.
* C1     MIM 16 x 16 um (about 0.5 pF) on out: keeps the loop stable (phase margin near 69 deg) while the switch
*        to Cc is open; with Cc on, the 1 kOhm switch zero lifts the margin above 100 deg.
* Settling of a 10 mV step on Cc through the tgate to 0.1% (buffer_loop): 38 ns fast, 56 ns slow at tt;
*        worst 58 ns fast (ss_cold), 79 ns slow (usable phase about 90 ns fast, 180 ns slow)."}
T {buffer: 5T diff pair in unity gain; device reasons in the code block s1 (also in the netlist)} -400 -300 0 0 0.25 0.25 {}
