v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: transmission gate, one size for every switch of the filter.
nfet (gate en, body vss) in parallel with pfet (gate enb, body vdd).} -300 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -260 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -260 -60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -260 -20 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -260 20 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -260 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -260 100 0 0 {name=p6 lab=vss}
C {devices/code_shown.sym} -300 300 0 0 {name=reasons only_toplevel=false value="
* Sizes and their reasons (tgate)
* Budget: R_on x 2 to 3 pF <= 1/3 of the OTA's closed-loop time constant (about 14 ns) at agnd = vdd/2,
*   ss, -20 C, 1.7 V: R_on <= 1.5 kOhm there. At 0.85 V a standard nfet_01v8 (Vgs 0.85 V, with body effect)
*   is barely on and a pfet_01v8 (|Vt| about 1.1 V cold) is off: standard devices need W = 25 / 25 um for
*   1.35 kOhm, and then inject 3.6 mV onto 2 pF. The low-Vt 1.8 V devices meet both.
* Mn nfet_01v8_lvt W=6 L=0.15 nf=2   minimum length (least channel charge); carries the gate below agnd
* Mp pfet_01v8_lvt W=8 L=0.35 nf=2   the kit's minimum length for this device; carries the gate above agnd
*   tgate_check, ss_cold: R_on 1.13 kOhm at agnd, 1.22 kOhm at agnd + 0.3 V, 0.26 kOhm at agnd - 0.3 V;
*   Cc of resonator_in (5.15 pF with wire) settles with tau 6.2 ns, over the budget (about 4.2 ns), so the
*   single Cc switches xscc_b and xscc_c miss it at ss; -0.34 mV left on Cc when it opens (1 ns edges)
"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=Mn W=6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=Mp W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
