# Using Truldi from your own deck

Truldi is one SPICE subcircuit, `truldi`, written by hand in `spice/truldi.sp`. It places the clock
generator, the bias, the anti-aliasing prefilter and the two resonators, so a deck of your own needs that file, the files of the
blocks under it, the kit's models and a start-up that sets the integrators' nodes. The deck
`examples/truldi_tone.sp` does all of this with plain ngspice and no sign-off tool.

## Subcircuit and ports

```
xf in out clk range agnd vdd vss truldi
```

| port | direction | connect to |
|---|---|---|
| in | input | the signal, referred to agnd, driven through the source's 1 kOhm as in the datasheet and the benches |
| out | output | the load, 2 pF; valid at the end of phase 1 (clock high) |
| clk | input | a rail-to-rail clock, 4.65 MHz in the fast mode, 2.325 MHz in the slow mode, 50% duty cycle |
| range | input | low for the fast mode, high (vdd) for the slow mode |
| agnd | input | vdd/2 from a low-impedance source (the benches use 10 Ohm with 1 nF to ground) |
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |

## Files to include

Every block of the core is drawn, and `make layout-top` (from the project's root, with `PDK_ROOT`
set: `export PDK_ROOT=/opt/pdk` on this machine) draws the whole core and extracts it into one flat
subcircuit, `build/top/truldi.ext.spice`: the kit's devices and every wiring capacitance (no
resistance), in the port order above. That one file is all a deck needs besides the kit's models,
and it is what every filter figure of the datasheet simulates.

| file | made by | holds |
|---|---|---|
| `build/top/truldi.ext.spice` | `make layout-top` | the whole core as drawn and extracted |
| `spice/truldi.sp` with `spice/aaf.sp`, `spice/resonator_in.sp`, `spice/resonator_out.sp` and `build/xschem/*.spice` | in the repository, and `make netlist` | the schematic of the same core (no wiring), its LVS reference |

The two define the same subcircuit `truldi`, so a deck includes one or the other, never both.

## Models and .spiceinit

The kit's models come in with one call, for the process corner you want (tt, ss, ff, sf or fs; the
`_mm` sections switch on device mismatch):

```
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
```

ngspice 45 expands `$PDK_ROOT` in this path itself. The call takes about 12 s at the start of a run.
The kit's models need ngspice's HSPICE compatibility mode, which must be set before the deck is
read, so a `.spiceinit` must lie in the folder where ngspice starts (`examples/.spiceinit`):

```
set ngbehavior=hsa
set ng_nomodcheck
```

These are the two lines of the kit's own start-up file for ngspice, and the sign-off runs set the
same mode.

## Start-up

The DC operating point of the whole filter does not converge from scratch. At DC each integrator's
OTA has only its integrating capacitor around it, so it runs open-loop, and the nodes that touch
only capacitors and gates while their switches are open have no DC path at all. Run on this
machine with the `.ic` lines of the example removed, ngspice's gmin and source stepping both failed,
it reported "singular matrix" at a node in resonator_out and "The operating point could not be
simulated successfully", and the transient did not start.

The benches therefore start the transient from a set state:

- `.ic` at agnd (vdd/2) on every OTA output, virtual ground and buffer output of both resonators,
  without `uic`, so that ngspice holds these nodes at those values while it finds the rest of the
  operating point and lets them go at t = 0;
- the clock low at t = 0 (phase 2);
- `optran 1 1 1 0 10u 0` before `run`, which switches off ngspice's transient fallback, so that a
  failed operating point stops the run instead of starting it from a state the solver made up.

In the flat extraction a block's inner node keeps its path, with "_" in place of ".":

```
.ic v(xf.xrin_vgl)={vdd/2} v(xf.xrin_vgc)={vdd/2} v(xf.xrout_vgl)={vdd/2} v(xf.xrout_vgc)={vdd/2}
.ic v(xf.i1)={vdd/2} v(xf.xrin_c1o)={vdd/2} v(out)={vdd/2} v(xf.xrout_l2o)={vdd/2}
.ic v(xf.xrin_bol)={vdd/2} v(xf.xrout_bol)={vdd/2} v(xf.xrin_boc)={vdd/2} v(xf.xrout_boc)={vdd/2}
```

With the schematic (`spice/truldi.sp`) the same nodes are `xf.xrin.vgl` and so on.
The names follow the instance names (`xf` here). The benches also use `.option klu`, reltol 1e-4,
abstol 1e-12, vntol 1e-7 and a largest step of 5 ns; looser tolerances spoil the response
(doc/convergence.md). Give ngspice one thread (`set num_threads=1`).

## The example

`examples/truldi_tone.sp` drives a 100 mV tone at 465 kHz into the filter in the fast mode at tt and
27 C, with the whole core extracted, for 60 clocks (12.9 us), and prints the output's swing over the
last tone period:

```
make layout-top
cd examples && ngspice -b truldi_tone.sp
```

Run once on this machine as committed with this section (commit 52ae19a, ngspice 45, one thread,
2026-12-23), it found the operating point by dynamic gmin stepping, ran in 93 s (92.4 s of CPU) and
printed:

```
truldi_tone: output amplitude 34.0308 mV over the last tone period, -9.36254 dB from the 100 mV input
```

The output is still building up after 60 clocks: the envelope's time constant is about 80 clocks
(an estimate from the poles of a 0.1 dB Chebyshev prototype with a 30 kHz bandwidth), so the figure
is not the filter's gain (the datasheet gives the gain at tt fitted to a 400-clock pulse
response). The deck exits 1, with a message, when the transient does not reach 60 clocks or the
output is not measured. The run also printed warnings from the kit's poly resistor models about
parameters that ngspice does not know (sw_et, isnoisy, p2, q2), which it ignores.

## Views of each block

| block | schematic | symbol | SPICE | layout | extracted netlist | model |
|---|---|---|---|---|---|---|
| truldi (top) | `xschem/truldi.sch` | `xschem/truldi.sym` | `spice/truldi.sp` | `layout/truldi.tcl` (`make layout-top`) | `build/top/truldi.ext.spice` (`make layout-top`, the whole core) | `model/truldi.sv` (ports `in`, `out` as reals, `clk`, `range`; `examples/truldi_tone.sv` instantiates it, doc/model.md) |
| aaf | no (SPICE) | `xschem/aaf.sym` | `spice/aaf.sp` | `layout/aaf.tcl` (`make layout-blocks`) | signoff's own (`signoff extract signoff/aaf.toml aaf`); in the core's | `model/aaf.sv` |
| aaf_amp | `xschem/aaf_amp.sch` | no | `build/xschem/aaf_amp.spice` | inside the prefilter | inside the prefilter's | a follower with its measured gain and output impedance in `model/aaf.sv` |
| resonator_in | no (SPICE) | `xschem/resonator_in.sym` | `spice/resonator_in.sp` | `layout/resonators.tcl` (`make layout`) | `build/layout/resonator_in.ext.spice` | `model/resonator.sv` |
| resonator_out | no (SPICE) | `xschem/resonator_out.sym` | `spice/resonator_out.sp` | `layout/resonators.tcl` (`make layout`) | `build/layout/resonator_out.ext.spice` | `model/resonator.sv` |
| ota | `xschem/ota.sch` | no | `build/xschem/ota.spice` | inside each resonator | inside each resonator's | `model/ota.sv` |
| buffer | `xschem/buffer.sch` | no | `build/xschem/buffer.spice` | inside each resonator | inside each resonator's | gain and offset in `model/resonator.sv` |
| tgate | `xschem/tgate.sch` | no | `build/xschem/tgate.spice` | inside each resonator | inside each resonator's | no (ideal switches in the model) |
| bias | `xschem/bias.sch` | `xschem/bias.sym` | `build/xschem/bias.spice` | `layout/bias.tcl` (`make layout-blocks`) | signoff's own (`signoff extract signoff/bias.toml bias`) | no (the model takes the amplifiers' simulated figures) |
| clkgen | `xschem/clkgen.sch` | `xschem/clkgen.sym` | `build/xschem/clkgen.spice` | `layout/clkgen.tcl` (`make layout-blocks`) | signoff's own (`signoff extract signoff/clkgen.toml clkgen`) | no (the model steps one clock at a time) |

## Top-level schematic

`xschem/truldi.sch` places the five blocks of `spice/truldi.sp`, and names
every pin's net with a label. `xschem/truldi.sym` is its symbol, for a schematic of your own. The
resonators' symbols take their netlists from their SPICE files, and the leaves' from their schematics.
These six files are written by `xschem/make_top.py` from `spice/truldi.sp`, and
`tests/test_top_schematic.py` checks that xschem's netlist of `truldi.sch` wires the blocks exactly
as `spice/truldi.sp` does. The symbols are found from the project's root, so netlist it from there:

```
xschem -n -s -q -x -b --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem xschem/truldi.sch
```
