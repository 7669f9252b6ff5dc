v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Truldi top level: the blocks of spice/truldi.sp wired by their nets' labels (written by xschem/make_top.py from spice/truldi.sp)} 0 -480 0 0 0.4 0.4 {}
C {./xschem/clkgen.sym} 0 0 0 0 {name=xclk}
C {lab_pin.sym} -100 -50 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 100 -50 0 1 {name=l2 lab=p1}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=p1b}
C {lab_pin.sym} 100 -10 0 1 {name=l4 lab=p2}
C {lab_pin.sym} 100 10 0 1 {name=l5 lab=p2b}
C {lab_pin.sym} 100 30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 100 50 0 1 {name=l7 lab=vss}
C {./xschem/bias.sym} 450 0 0 0 {name=xbias}
C {lab_pin.sym} 350 -50 0 0 {name=l8 lab=range}
C {lab_pin.sym} 550 -50 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 550 -30 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 550 -10 0 1 {name=l11 lab=vcn}
C {lab_pin.sym} 550 10 0 1 {name=l12 lab=vcp}
C {lab_pin.sym} 550 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 550 50 0 1 {name=l14 lab=vss}
C {./xschem/aaf.sym} 900 0 0 0 {name=xaaf}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=in}
C {lab_pin.sym} 1000 -30 0 1 {name=l16 lab=ins}
C {lab_pin.sym} 800 -10 0 0 {name=l17 lab=range}
C {lab_pin.sym} 800 10 0 0 {name=l18 lab=agnd}
C {lab_pin.sym} 800 30 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1000 -10 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1000 10 0 1 {name=l21 lab=vss}
C {./xschem/resonator_in.sym} 1350 0 0 0 {name=xrin}
C {lab_pin.sym} 1250 -100 0 0 {name=l22 lab=ins}
C {lab_pin.sym} 1250 -80 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1450 -100 0 1 {name=l24 lab=i1}
C {lab_pin.sym} 1250 -60 0 0 {name=l25 lab=agnd}
C {lab_pin.sym} 1250 -40 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 1250 -20 0 0 {name=l27 lab=p1b}
C {lab_pin.sym} 1250 0 0 0 {name=l28 lab=p2}
C {lab_pin.sym} 1250 20 0 0 {name=l29 lab=p2b}
C {lab_pin.sym} 1250 40 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1250 60 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1250 80 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 1250 100 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 1450 -80 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1450 -60 0 1 {name=l35 lab=vss}
C {./xschem/resonator_out.sym} 1800 0 0 0 {name=xrout}
C {lab_pin.sym} 1700 -90 0 0 {name=l36 lab=i1}
C {lab_pin.sym} 1900 -90 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1700 -70 0 0 {name=l38 lab=agnd}
C {lab_pin.sym} 1700 -50 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 1700 -30 0 0 {name=l40 lab=p1b}
C {lab_pin.sym} 1700 -10 0 0 {name=l41 lab=p2}
C {lab_pin.sym} 1700 10 0 0 {name=l42 lab=p2b}
C {lab_pin.sym} 1700 30 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 1700 50 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 1700 70 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 1700 90 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 1900 -70 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1900 -50 0 1 {name=l48 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=in}
C {opin.sym} -400 -320 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=range}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=agnd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
