* truldi: the top level of the Truldi switched-capacitor IF channel filter (hand-written SPICE).
* Blocks: aaf (the continuous-time anti-aliasing prefilter from in to ins), clkgen (two non-overlapping
* phases from clk), bias (constant-gm, range halves every current), resonator_in (L1, C1, sampling ins)
* and resonator_out (C2, L2), coupled through i1 and v2; the output is v2.
* The clock comes from outside at the mode's rate (4.65 MHz fast, 2.325 MHz slow); range acts on the bias only.
* Drawn by layout/truldi.tcl: the phase lines' wiring comes from the extraction (make layout-top).
* Ports: in out clk range agnd vdd vss
.subckt truldi in out clk range agnd vdd vss
xclk clk p1 p1b p2 p2b vdd vss clkgen
xbias range vbn vbp vcn vcp vdd vss bias
xaaf in ins range agnd vbn vdd vss aaf
xrin ins out i1 agnd p1 p1b p2 p2b vbn vbp vcn vcp vdd vss resonator_in
xrout i1 out agnd p1 p1b p2 p2b vbn vbp vcn vcp vdd vss resonator_out
.ends truldi
