v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: two-phase non-overlapping clock, cross-coupled NOR pair with matched buffers.
p1 is high while clk is high, p2 while clk is low, each less the non-overlap; p1b and p2b are
their complements. Each NOR is released only after the other phase's output line (p1 or p2, at
its full switch load) has fallen and the feedback delay has passed, so the gap holds at the lines.
With clk low, clkb high forces n1 low, so p1 is low and p2 high: a defined state, no latch.} -500 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -460 -200 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -460 -160 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -460 -120 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} -460 -80 0 0 {name=p4 lab=p2}
C {devices/opin.sym} -460 -40 0 0 {name=p5 lab=p2b}
C {devices/iopin.sym} -460 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -460 40 0 0 {name=p7 lab=vss}
C {devices/code_shown.sym} -500 1300 0 0 {name=reasons only_toplevel=false value="
* Sizes and their reasons (clkgen); 1.8 V standard devices, L = 0.15 except the delay inverters
* Mi0n/p Mi1n/p  W=1 / 2.5   clock input inverters: clkb to NOR A, clkd (one more stage) to NOR B
* NOR A, NOR B: nfets W=1, series pfets W=4   about equal rise and fall into the next stage
* Ma1n/p Mc1n/p W=1 / 2.5     pre-drivers of p1 / p2 (fan-out about 6 into the drivers)
* Ma2n/p Mc2n/p W=6 / 15      drivers of p1 / p2: 29 tgate nfet gates + 0.2 pF wire. Three times the width that
*                             the edge budget needs: the switches' charge follows the edge rate, and 1 ns edges
*                             added +0.46% to the filter's bandwidth error at tt (0.32 ns edges, doc/bandwidth_budget.md)
* Mabn/p Mcbn/p W=1 / 1       always-on transmission gates: stand in for the pre-driver's delay, so that
*                             p1b / p2b (one inversion) switch with p1 / p2 (two inversions): skew under 0.17 ns
* Mab2n/p Mcb2n/p W=9 / 24    drivers of p1b / p2b: 29 tgate pfet gates (W=8 L=0.35) + 0.2 pF, widened as above
* Md1..Md4 n/p W=0.5 / 1.25 L=2   feedback delay, two inverters per phase from the output line to the other NOR:
*                             the gap is 2.8 ns at ff_cold and 4.5 ns at ss_cold (limits >= 2 and <= 8 ns);
*                             long L gives the delay in two stages with little area and current
"}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mi0p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mi0n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mi1p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=clkd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Mi1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 120 0 1 {name=l13 lab=clkd}
C {devices/lab_pin.sym} 180 150 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 220 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mna1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=ma}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mna2p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=ma}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=f2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=n1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=Mna1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 120 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 420 180 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Mna2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 120 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=f2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Ma1p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=a1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=Ma1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 120 0 1 {name=l37 lab=a1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l38 lab=n1}
C {devices/lab_pin.sym} 820 180 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 150 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Ma2p W=15 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=a1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l43 lab=p1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=Ma2n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l45 lab=p1}
C {devices/lab_pin.sym} 980 150 0 0 {name=l46 lab=a1}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mabp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=ab}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mabn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l53 lab=n1}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l55 lab=ab}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mab2p W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=ab}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l59 lab=p1b}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=Mab2n W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l61 lab=p1b}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l62 lab=ab}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mnb1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l66 lab=clkd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l67 lab=mb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mnb2p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l69 lab=mb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l70 lab=f1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l71 lab=n2}
C {devices/lab_pin.sym} 620 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=Mnb1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 520 0 1 {name=l73 lab=n2}
C {devices/lab_pin.sym} 380 550 0 0 {name=l74 lab=clkd}
C {devices/lab_pin.sym} 420 580 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 550 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=Mnb2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 520 0 1 {name=l77 lab=n2}
C {devices/lab_pin.sym} 580 550 0 0 {name=l78 lab=f1}
C {devices/lab_pin.sym} 620 580 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 550 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mc1p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=n2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=c1}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=Mc1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 520 0 1 {name=l85 lab=c1}
C {devices/lab_pin.sym} 780 550 0 0 {name=l86 lab=n2}
C {devices/lab_pin.sym} 820 580 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 550 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mc2p W=15 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l90 lab=c1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l91 lab=p2}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=Mc2n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l93 lab=p2}
C {devices/lab_pin.sym} 980 550 0 0 {name=l94 lab=c1}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mcbp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l97 lab=n2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l99 lab=cb}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=Mcbn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l101 lab=n2}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l103 lab=cb}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=Mcb2p W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l106 lab=cb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l107 lab=p2b}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=Mcb2n W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l109 lab=p2b}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l110 lab=cb}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Md1p W=1.25 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l114 lab=p1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l115 lab=d1a}
C {devices/lab_pin.sym} 20 800 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=Md1n W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 920 0 1 {name=l117 lab=d1a}
C {devices/lab_pin.sym} -20 950 0 0 {name=l118 lab=p1}
C {devices/lab_pin.sym} 20 980 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 950 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=Md2p W=1.25 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l122 lab=d1a}
C {devices/lab_pin.sym} 220 830 0 1 {name=l123 lab=f1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 950 0 0 {name=Md2n W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 920 0 1 {name=l125 lab=f1}
C {devices/lab_pin.sym} 180 950 0 0 {name=l126 lab=d1a}
C {devices/lab_pin.sym} 220 980 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 220 950 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Md3p W=1.25 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l130 lab=p2}
C {devices/lab_pin.sym} 420 830 0 1 {name=l131 lab=d2a}
C {devices/lab_pin.sym} 420 800 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=Md3n W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 920 0 1 {name=l133 lab=d2a}
C {devices/lab_pin.sym} 380 950 0 0 {name=l134 lab=p2}
C {devices/lab_pin.sym} 420 980 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 950 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Md4p W=1.25 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l138 lab=d2a}
C {devices/lab_pin.sym} 620 830 0 1 {name=l139 lab=f2}
C {devices/lab_pin.sym} 620 800 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=Md4n W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 920 0 1 {name=l141 lab=f2}
C {devices/lab_pin.sym} 580 950 0 0 {name=l142 lab=d2a}
C {devices/lab_pin.sym} 620 980 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 620 950 0 1 {name=l144 lab=vss}
