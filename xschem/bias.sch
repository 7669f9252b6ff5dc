v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm beta multiplier (res_high_po), start-up, and range pin.
Unit current I_U = 10 uA (range = 0) or 5 uA (range = 1) in a unit sink nfet W=2 L=1 at vbn
or a unit source pfet W=6 L=1 at vbp; vcn / vcp bias unit cascodes W=2 L=0.5 / W=6 L=0.5.
The core runs at 10 uA in both ranges; range = 1 adds a second, equal replica to each
output diode (through a switch), so every unit then carries half the core current.
Supply current about 60 uA (core 2 x 10, four output branches 4 x 10, start-up pull-up about 1).} -600 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -360 0 0 {name=p1 lab=range}
C {devices/opin.sym} -560 -320 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -560 -280 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -560 -240 0 0 {name=p4 lab=vcn}
C {devices/opin.sym} -560 -200 0 0 {name=p5 lab=vcp}
C {devices/iopin.sym} -560 -160 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 -120 0 0 {name=p7 lab=vss}
C {devices/code_shown.sym} -600 1000 0 0 {name=reasons only_toplevel=false value="
* Sizes and their reasons (bias)
* M1  nfet W=2 L=1      core diode: a unit sink at I_core = 10 uA, so the core's gm is a unit's gm
* M2  nfet W=8 L=1 nf=4 K = 4 units: with R1, gm(M1) = 2(1 - 1/sqrt K)/R1 = 1/R1 (square law)
* R1  res_high_po W=0.69 L=18.1  about 8.8 kOhm: a cascoded unit sink carries 10.0 uA at tt (hand: I = 1/(2 k (W/L) R^2) with k in
*      moderate inversion; trimmed in simulation); gm tracks 1/R1; thermal noise shows in .noise
*      unit current (cascoded nfet unit, range 0): tt 10.0, ss_cold 7.5, ss_hot 9.7, ff_cold 10.5 uA: it follows 1/(mu R1^2)
* M3 M4 pfet W=6 L=1   core mirror, unit sources at I_core; L = 1 for output resistance (supply rejection)
* Mstart nfet W=1 L=0.5  start-up: while st is high it pulls the PMOS diode node pb low and forces current into the core
* Mpu pfet W=1 L=20    weak always-on pull-up of st, 0.8 to 1.5 uA over corners (narrow long bins have Pclm < 0 at ss/ff)
* Mdet nfet W=2 L=1    unit on nb: sinks up to I_core, far above Mpu, so st falls to about 10 mV and Mstart is off
* M5  pfet W=6 L=1      copy of I_core into the vcn diode
* Mcn1 Mcn2 nfet W=2 L=10  vcn diode, one device a unit current: sink Vds - Vdsat 0.13 to 0.23 V (range 0),
*      0.07 to 0.12 V (range 1) over the four corners; Scn adds Mcn2 when range = 1
* M6  nfet W=2 L=1      copy of I_core out of the vcp diode
* Mcp1 Mcp2 pfet W=6 L=5   vcp diode: source Vsd - Vdsat 0.08 to 0.12 V at every corner and range; Scp adds Mcp2
* M7  pfet W=6 L=1      copy of I_core into the vbn replica
* Mnc1 nfet W=2 L=0.5 over Mn1 nfet W=2 L=1  replica of a cascoded unit sink (gate of Mn1 at the cascode drain), so
*      every cascoded unit sink copies the replica's current at the same Vds; Sn adds Mnc2 / Mn2 when range = 1
* M8  nfet W=2 L=1      copy of I_core out of the vbp replica
* Mpc1 pfet W=6 L=0.5 over Mp1 pfet W=6 L=1  replica of a cascoded unit source; Sp adds Mpc2 / Mp2 when range = 1
* Scn Scp Sn Sp nfet W=1 L=0.15  range switches (gate = range); each sits where both terminals are below vdd - 1 V,
*      so an nfet with its gate at vdd is fully on (a few mV drop at 5 uA)
"}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 170 0 1 {name=l1 lab=nb}
C {devices/lab_pin.sym} -320 200 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} -280 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M2 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 170 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} -120 200 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} -80 230 0 1 {name=l7 lab=ns}
C {devices/lab_pin.sym} -80 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 320 0 0 {name=R1 W=0.69 L=18.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 290 0 1 {name=l9 lab=ns}
C {devices/lab_pin.sym} -80 350 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -100 320 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M3 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -320 0 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} -280 30 0 1 {name=l14 lab=nb}
C {devices/lab_pin.sym} -280 0 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M4 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -120 0 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} -80 30 0 1 {name=l18 lab=pb}
C {devices/lab_pin.sym} -80 0 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mstart W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 170 0 1 {name=l20 lab=pb}
C {devices/lab_pin.sym} 80 200 0 0 {name=l21 lab=st}
C {devices/lab_pin.sym} 120 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mpu W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 30 0 1 {name=l26 lab=st}
C {devices/lab_pin.sym} 320 0 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mdet W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l28 lab=st}
C {devices/lab_pin.sym} 280 200 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mcn1 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l36 lab=vcn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l37 lab=vcn}
C {devices/lab_pin.sym} 520 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Scn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 70 0 1 {name=l40 lab=vcn}
C {devices/lab_pin.sym} 680 100 0 0 {name=l41 lab=range}
C {devices/lab_pin.sym} 720 130 0 1 {name=l42 lab=cn2}
C {devices/lab_pin.sym} 720 100 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=Mcn2 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 270 0 1 {name=l44 lab=cn2}
C {devices/lab_pin.sym} 680 300 0 0 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 720 330 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mcp1 W=6 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l49 lab=vcp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 920 0 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l52 lab=vcp}
C {devices/lab_pin.sym} 880 200 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 920 230 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mcp2 W=6 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l57 lab=vcp}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l58 lab=cp2}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Scp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l60 lab=cp2}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l61 lab=range}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l62 lab=vcp}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=M7 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 470 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 80 500 0 0 {name=l65 lab=pb}
C {devices/lab_pin.sym} 120 530 0 1 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 120 500 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=Mnc1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 670 0 1 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 80 700 0 0 {name=l69 lab=vcn}
C {devices/lab_pin.sym} 120 730 0 1 {name=l70 lab=xn1}
C {devices/lab_pin.sym} 120 700 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=Mn1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 870 0 1 {name=l72 lab=xn1}
C {devices/lab_pin.sym} 80 900 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 120 930 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 120 900 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Sn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 1 {name=l76 lab=vbn}
C {devices/lab_pin.sym} 280 500 0 0 {name=l77 lab=range}
C {devices/lab_pin.sym} 320 530 0 1 {name=l78 lab=dn2}
C {devices/lab_pin.sym} 320 500 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=Mnc2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 670 0 1 {name=l80 lab=dn2}
C {devices/lab_pin.sym} 280 700 0 0 {name=l81 lab=vcn}
C {devices/lab_pin.sym} 320 730 0 1 {name=l82 lab=xn2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=Mn2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 1 {name=l84 lab=xn2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 320 930 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mp1 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 620 530 0 1 {name=l90 lab=xp1}
C {devices/lab_pin.sym} 620 500 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=Mpc1 W=6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 1 {name=l92 lab=xp1}
C {devices/lab_pin.sym} 580 700 0 0 {name=l93 lab=vcp}
C {devices/lab_pin.sym} 620 730 0 1 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 620 700 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M8 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 1 {name=l96 lab=vbp}
C {devices/lab_pin.sym} 580 900 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 620 930 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Mp2 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 820 530 0 1 {name=l102 lab=xp2}
C {devices/lab_pin.sym} 820 500 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=Mpc2 W=6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 670 0 1 {name=l104 lab=xp2}
C {devices/lab_pin.sym} 780 700 0 0 {name=l105 lab=vcp}
C {devices/lab_pin.sym} 820 730 0 1 {name=l106 lab=dp2}
C {devices/lab_pin.sym} 820 700 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Sp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l108 lab=dp2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l109 lab=range}
C {devices/lab_pin.sym} 820 930 0 1 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 820 900 0 1 {name=l111 lab=vss}
