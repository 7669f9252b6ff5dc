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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vcn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 W=120 L=1 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 W=120 L=1 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 lab=b}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l8 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M6 W=60 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l10 lab=d1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l12 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M7 W=60 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l16 lab=vcp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=M1 W=84 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l18 lab=t}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l20 lab=inp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -150 0 0 {name=M2 W=84 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l22 lab=t}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l24 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 950 50 0 0 {name=M3 W=40 L=1 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 20 0 1 {name=l25 lab=t}
C {devices/lab_pin.sym} 970 80 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 970 50 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 930 50 0 0 {name=l28 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M8 W=20 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l29 lab=d1}
C {devices/lab_pin.sym} 20 80 0 1 {name=l30 lab=e1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l32 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M9 W=20 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 20 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 420 80 0 1 {name=l34 lab=e2}
C {devices/lab_pin.sym} 420 50 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 380 50 0 0 {name=l36 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M10 W=20 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l37 lab=e1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l40 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M11 W=20 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=e2}
C {devices/lab_pin.sym} 420 230 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l44 lab=d1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 700 230 0 1 {name=l46 lab=vss}
C {devices/code_shown.sym} 0 400 0 0 {name=s1 only_toplevel=false value="* ota: folded cascode, nfet_01v8_lvt input pair, single-ended output (Truldi integrator OTA).
* Bias units (bias cell): I_U = 10 uA fast / 5 uA slow; sink unit nfet W=2 L=1 (vbn), source unit pfet W=6 L=1 (vbp),
* cascode units nfet W=2 L=0.5 (vcn) and pfet W=6 L=0.5 (vcp). Every bias device below is an integer number of units.
* Supply current 2 x 20 I_U = 0.4 mA fast, 0.2 mA slow.
* M1 M2  lvt W=84 (12 x 7) L=0.5: 100 uA each; gm about 2 mS (gm/Id about 19) for B about 46 MHz into 6.4 pF at tt;
*        Vgs about 0.6 V keeps M3 saturated at agnd 0.85 V; sigma(dVt) = 5.5/sqrt(42) = 0.85 mV; lvt bins need W/nf = 7 at L=0.5.
* M3     20 sink units W=40 L=1: tail 200 uA.
* M4 M5  20 source units W=120 L=1: 200 uA each, 100 uA to the pair and 100 uA down each folded branch;
*        sigma 5.9/sqrt(120) = 0.54 mV, about 0.45 mV at the input.
* M6 M7  10 pfet cascode units W=60 L=0.5: 100 uA at unit density, so vcp holds M4 M5 at Vdsat + 0.1 V;
*        their gm (about 1 mS) over the folding-node capacitance sets the first non-dominant pole (about 0.4 GHz).
* M8 M9  10 nfet cascode units W=20 L=0.5: the same for M10 M11.
* M10 M11 10 sink units W=20 L=1: low-voltage cascode mirror (gates on d1) that makes the output single-ended;
*        sigma 3.4/sqrt(20) = 0.76 mV, about 0.35 mV at the input. Whole input-referred sigma: 1.0 mV by hand;
*        30 samples of the kit's mismatch models at tt (unity gain, ideal-current bias) gave 1.44 mV (budget 2 mV).
* C1     MIM 22 x 22 um (about 1 pF) on out: holds the hold-phase crossover (0.5 pF load, feedback about 0.87)
*        near 130 MHz so that phase margin stays above 60 deg at ff_cold; costs about 16% of the transfer-phase B.
* Output swing: out from about 0.45 V to vdd - 0.45 V with both cascode pairs saturated (agnd +-0.3 V at 1.7 V)."}
T {ota: folded cascode, lvt input pair; device reasons in the code block s1 (also in the netlist)} -400 -400 0 0 0.25 0.25 {}
