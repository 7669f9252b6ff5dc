* model_blocks: the block figures that the real-number model takes at one corner and one mode
* Included by the deck that truldi.blocks writes into the run folder, after $SIGNOFF_HEADER,
* $SIGNOFF_NETLIST, vrange (0 for the fast mode, vdd for the slow) and one .param line a case:
* ck_N, cvg_N and cl_N, the feedback, virtual-ground and output load of integrator k in phase p
* (case N = 2 (k - 1) + p), and cl_buf.
* Printed, one line each (truldi.blocks reads them):
*   ota N a0_db A ugb_hz B cin_ff C   open-loop gain at 100 Hz and unity-gain frequency of
*                                     -v(o)/v(g) with the case's load, and the gate admittance of
*                                     inn at 1 MHz as a capacitance
*   buffer gain G offset_mv V cin_ff C
*   unit_ff U                         one 3 x 3 um cap_mim_m3_1 at 1 MHz
* and the OTA's DC curve in ota_curve.txt: out - agnd against vd = v(inp) - v(inn), from a copy whose
* inn sits a swept vsh below its output. Any figure not found ends the run with quit 1.
.param ldc=1e9 rrange=10k ragnd=10
.option num_threads=1
.option reltol=1e-5

Vdd vdd 0 {vdd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd {ragnd}
Vrg rgsrc 0 {vrange}
Rrg rgsrc range {rrange}
xbias range vbn vbp vcn vcp vdd 0 bias

* integrator OTAs, one a case: the loop is closed at DC by ldc and broken at AC by vi_N
xota1 agnd g1 o1 vbn vbp vcn vcp vdd 0 ota
ck1 o1 f1 {ck_1}
cvg1 f1 agnd {cvg_1}
cl1 o1 0 {cl_1}
ldc1 o1 f1 {ldc}
vi_1 g1 f1 dc 0 ac 0
xota2 agnd g2 o2 vbn vbp vcn vcp vdd 0 ota
ck2 o2 f2 {ck_2}
cvg2 f2 agnd {cvg_2}
cl2 o2 0 {cl_2}
ldc2 o2 f2 {ldc}
vi_2 g2 f2 dc 0 ac 0
xota3 agnd g3 o3 vbn vbp vcn vcp vdd 0 ota
ck3 o3 f3 {ck_3}
cvg3 f3 agnd {cvg_3}
cl3 o3 0 {cl_3}
ldc3 o3 f3 {ldc}
vi_3 g3 f3 dc 0 ac 0
xota4 agnd g4 o4 vbn vbp vcn vcp vdd 0 ota
ck4 o4 f4 {ck_4}
cvg4 f4 agnd {cvg_4}
cl4 o4 0 {cl_4}
ldc4 o4 f4 {ldc}
vi_4 g4 f4 dc 0 ac 0
xota5 agnd g5 o5 vbn vbp vcn vcp vdd 0 ota
ck5 o5 f5 {ck_5}
cvg5 f5 agnd {cvg_5}
cl5 o5 0 {cl_5}
ldc5 o5 f5 {ldc}
vi_5 g5 f5 dc 0 ac 0
xota6 agnd g6 o6 vbn vbp vcn vcp vdd 0 ota
ck6 o6 f6 {ck_6}
cvg6 f6 agnd {cvg_6}
cl6 o6 0 {cl_6}
ldc6 o6 f6 {ldc}
vi_6 g6 f6 dc 0 ac 0
xota7 agnd g7 o7 vbn vbp vcn vcp vdd 0 ota
ck7 o7 f7 {ck_7}
cvg7 f7 agnd {cvg_7}
cl7 o7 0 {cl_7}
ldc7 o7 f7 {ldc}
vi_7 g7 f7 dc 0 ac 0
xota8 agnd g8 o8 vbn vbp vcn vcp vdd 0 ota
ck8 o8 f8 {ck_8}
cvg8 f8 agnd {cvg_8}
cl8 o8 0 {cl_8}
ldc8 o8 f8 {ldc}
vi_8 g8 f8 dc 0 ac 0

* DC curve: inn = out - vsh
xotadc agnd gdc odc vbn vbp vcn vcp vdd 0 ota
vsh odc gdc dc 0

* compensation buffer with its phase-1 load in resonator_in (Cc and the resting top plates)
vb bi agnd dc 0 ac 0
xbuf bi bo vbn vdd 0 buffer
cl_buf bo agnd {cl_buf}

* one capacitor unit
vu un 0 dc 0 ac 0
xunit un 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=1 m=1

.control
set num_threads=1
set bad = 0
op
let boff = (v(bo) - v(bi))*1000
let vddop = v(vdd)
if vddop < 1
  echo "model_blocks: no operating point"
  quit 1
end

foreach c 1 2 3 4 5 6 7 8
  alter vi_$c acmag=1
  ac dec 20 10 3e9
  alter vi_$c acmag=0
  let adb = db(-v(o$c)/v(g$c))
  let cg = imag(-i(vi_$c)/v(g$c))/(2*pi*frequency)*1e15
  let ugb = -1
  let a0 = -1000
  let cin = -1
  meas ac ugb when adb=0 > /dev/null
  meas ac a0 find adb at=100 > /dev/null
  meas ac cin find cg at=1e6 > /dev/null
  if ugb > 0 and a0 > -900 and cin > 0
    echo "ota $c a0_db $&a0 ugb_hz $&ugb cin_ff $&cin"
  else
    echo "model_blocks: case $c: gain, unity-gain frequency or input capacitance not found"
    set bad = 1
  end
end

alter vb acmag=1
alter vu acmag=1
ac dec 10 10 1e6
let bgain = mag(v(bo)/v(bi))
let bcg = imag(-i(vb)/v(bi))/(2*pi*frequency)*1e15
let ucg = imag(-i(vu)/v(un))/(2*pi*frequency)*1e15
let bg = -1
let bcin = -1
let unit = -1
meas ac bg find bgain at=10 > /dev/null
meas ac bcin find bcg at=1e6 > /dev/null
meas ac unit find ucg at=1e6 > /dev/null
let boffv = op1.boff
if bg > 0 and bcin > 0 and unit > 0
  echo "buffer gain $&bg offset_mv $&boffv cin_ff $&bcin"
  echo "unit_ff $&unit"
else
  echo "model_blocks: buffer gain, input capacitance or unit capacitance not found"
  set bad = 1
end

dc vsh -0.85 0.85 0.005
let out = v(odc) - v(agnd)
let vd = v(agnd) - v(gdc)
set wr_singlescale
set wr_vecnames
wrdata ota_curve.txt out vd

if $bad = 1
  quit 1
end
quit 0
.endc
