# Top level layout

The core's top level, `truldi`, is drawn by `layout/truldi.tcl` (`make layout-top`). It reads the
built layouts of both resonators, bias, clkgen and the prefilter aaf, places them and joins them with
straight tracks. resonator_out stands on resonator_in with their left edges aligned. clkgen, turned
by 180 degrees, sits in the empty lower right corner of resonator_out with its pins facing down, and
bias, mirrored, in the lower left corner of resonator_in with its pins facing up. The prefilter
stands under the core, its left edge on the core's, 2.1 um below bias.

| part | size (um) | area (mm2) |
|---|---|---|
| core without the prefilter (blocks and tracks above it) | 267.4 x 739.2 | 0.1977 |
| prefilter (aaf's own cell) | 257.65 x 184.15 | 0.0474 |
| whole layout | 267.4 x 925.5 | 0.2475 |

The core's figure is the bounding box of every block and track above the prefilter, read from the
built GDS with KLayout (commit d5537a9); it is the same box as before the prefilter was placed. The
prefilter's is aaf.area_um2 = 47445 um2 of `signoff run signoff/aaf.toml`, and the whole layout's
truldi.area_um2 = 2.4751e5 um2 of `signoff run signoff/core.toml` (below).

![the drawn core](truldi_layout.png)

## Routing

The phase lines leave clkgen as one bundle on metal4 over a metal3 vss plane. Its risers run down
between the two resonators onto the phase tracks along resonator_in's top edge, and the bundle
runs left through the channel between the resonators and up the left column to resonator_out's
phase pins. From the resonators' edge outwards the column holds vss, p2, p2b, p1b, p1, clk and vss,
so no phase line runs beside anything but another phase line, clk or a vss shield. The only
crossings are those of resonator_out's phase pins under the other phase lines.

Outside the bundle, the left column carries the supplies (1.2 um each), then vbn, vbp, vcn and vcp,
each between vss shields, and agnd outermost. The bias lines reach the resonators' pins on metal2,
so each pin's short track passes under the lines nearer the edge. At resonator_out these tracks pass
under the bundle's vss plane, which shields them from the phase lines. The right column carries i1
and v2 from resonator_in up to resonator_out between vss shields, with v2 on the right edge as the
output. Top-plate and virtual-ground nets stay inside the resonators.

clk's metal4 runs about 380 um, which would charge clkgen's input gates beyond the kit's antenna
ratio, so it joins clkgen through a short metal5 bridge beside the pins.

The prefilter takes agnd, range, vbn, vdd and vss from the left column. Each drops on metal4 from
the foot of its line (range from its metal2 track to bias) straight down over bias onto its pin on
aaf's top edge, in the column's order, and the vss shields on either side of vbn and between agnd
and range drop with them. Inside aaf the same column carries them down its left edge to a channel of
rails under the two arrays, each bias line between vss rails. ins leaves aaf's top edge at its right
end, runs right on metal2 in the gap under the core and rises on metal3 beside resonator_in's right
edge to the input track that the in pin had before. No phase line runs near the prefilter: the
bundle stays between the resonators and in the left column above bias. `in` is on aaf's bottom edge,
the bottom of the whole layout.

## Pins

| pin | edge | layer |
|---|---|---|
| in | bottom (aaf's edge) | metal3 |
| out (v2) | right | metal3 |
| clk | left | metal4 |
| range | left | metal2 |
| agnd | left | metal3 |
| vdd | left | metal3 |
| vss | left | metal4 |

## Checks

`signoff run signoff/core.toml` (commit d5537a9's layout, the prefilter placed) passes DRC in the
kit's KLayout deck and in Magic's rules, LVS against `spice/truldi.sp` with spice/aaf.sp and its
other levels and leaves, and its one row. That row is the non-overlap of p1 and p2 on the whole
extracted core, with every switch gate and the drawn bundle as load, on the tenth clock after a
start at agnd (`benches/core.sp`, fast mode). It reads 4.94 to 4.96 ns at tt, 6.17 to 6.19 ns at
ss_cold, 6.39 to 6.41 ns at ss_hot and 3.77 to 3.79 ns at ff_cold, against 2 to 8 ns, as before the
prefilter was placed. The run took 2.2 CPU-minutes (2 min 11 s user, 2 s system, two jobs). The
antenna check (`python3 layout/rules.py`, in `make layout-rules`) finds no violation in the top or in
any block.

The bundle's own wiring, the top level's tracks extracted without the blocks
(`layout/top_wiring.tcl`), gives these capacitances in fF:

| net | to ground | to its neighbours |
|---|---|---|
| p1 | 64.9 | p1b 55.9, clk 33.4 |
| p1b | 51.4 | p1 55.9, p2b 55.4 |
| p2b | 51.3 | p1b 55.4, p2 55.3 |
| p2 | 104.0 | p2b 55.3 |

They replace the estimate of the top level's phase lines in `benches/clkgen_check.sp`. p1 runs
beside clk without a shield between them (33.4 fF), a coupling from the external clock onto p1
that a later revision can remove with one more vss line in the bundle.

## The whole filter on the drawn core

filter_fast ran once at each of the four corners on the whole core extracted (`signoff sim
signoff/truldi.toml filter_fast --corner CORNER --samples 0`, layout of commit 82545e7, fast mode,
no mismatch). The run's cells file holds truldi alone, extracted by the project, so every block
comes from its layout.

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| centre frequency error (%) | -1 to 1 | +0.029 | -0.053 | -0.0003 | +0.057 |
| bandwidth error (%) | -8 to 8 | +1.12 | +0.48 | +0.45 | +1.05 |
| gain at the centre (dB) | -1 to 1 | +0.087 | +0.547 | +0.234 | -0.004 |
| selectivity (dB, rows function and function_tt) | at least 28 | 32.67 | 33.17 | 32.87 | 32.58 |
| power (mW) | at most 8 | 6.09 | 4.32 | 5.53 | 6.76 |
| output offset, no mismatch (mV) | | 0.42 | -0.29 | 0.19 | 1.12 |
| CPU time, user + system (s) | | 336 | 349 | 314 | 324 |

Every figure is inside its row at every corner. filter_slow at tt on the same layout reads
fc_err_pct +0.026% (against -1 to 1%) and 3.19 mW (at most 4 mW), with bw_err_pct +1.09%, gain
+0.075 dB and 1.01 mV of offset. The agreement bench at tt (`signoff sim
signoff/truldi.toml agreement --corner tt`, the same layout), whose transistor filter is the same
flat extraction, reads fc_diff_pct = -0.034% between the model and the transistors, against
-0.5 to 0.5%. The agreement bench's other corners, filter_slow at any other corner and the
mismatch samples were not run on the drawn core.

With the prefilter drawn and placed (commit d5537a9's layout), filter_fast ran once at tt on the
whole core extracted (`signoff sim signoff/truldi.toml filter_fast --corner tt --samples 0`, fast
mode, no mismatch, 300 clocks): fc_err_pct +0.021%, bw_err_pct +1.15%, gain +0.042 dB, selectivity
32.67 dB, 6.35 mW and 0.42 mV of offset, every figure inside its row. The chain's gain splits into
the prefilter's -0.065 dB at fc (prefilter_gain_db, against -0.062 dB from aaf_alias on the same
extraction) and the switched-capacitor filter's +0.107 dB. The run took 321.5 CPU-seconds (5 min
19 s user, 3 s system) for 83 211 time points on a machine shared with other runs; no run without
the prefilter was made beside it to compare. Neither filter_slow nor the
other corners ran on this layout.
