v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize ./spice/aaf.sp])"
description="written by xschem/make_top.py from spice/truldi.sp"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=in dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ins dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=range dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=agnd dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vbn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=vdd dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 7 -100 -30 -80 -30 {}
T {in} -75 -36 0 0 0.2 0.2 {}
L 7 80 -30 100 -30 {}
T {ins} 75 -36 0 1 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
T {range} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
T {agnd} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
T {vbn} -75 24 0 0 0.2 0.2 {}
L 7 80 -10 100 -10 {}
T {vdd} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
T {vss} 75 4 0 1 0.2 0.2 {}
T {@symname} -70 -80 0 0 0.3 0.3 {}
T {@name} -70 55 0 0 0.25 0.25 {}
