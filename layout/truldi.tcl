# truldi drawn in Magic (sky130A): the five drawn blocks placed and joined by straight tracks.
# Run in build/top by `make layout-top`, after `make layout` and `make layout-blocks`.

source [file join [file dirname [info script]] draw.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

# ---- blocks ----
# bias, clkgen and aaf each carry kit device cells of their own, and one name stands for two different
# devices in them, so their subcells are renamed after the block before the next file is read.
# The two resonators share their subcells (ota, buffer, tgate, unit and the kit's devices), which
# are the same in both files: the second copy is not read.
crashbackups stop
drc off
units internal
snap internal
proc prefix {cell name} {
    foreach child [cellname list children $cell] {
        prefix $child $name
        if {![string match ${name}_* $child]} {cellname rename $child ${name}_$child}
    }
}
foreach block {bias clkgen aaf} {
    gds read [file join $root build blocks $block.gds]
    prefix $block $block
}
gds noduplicates true
foreach block {resonator_in resonator_out} {gds read [file join $root build layout $block.gds]}

# ---- floorplan (um, resonator_in's own coordinates) ----
# resonator_out stands on resonator_in, left edges aligned, with the phase channel between them.
# clkgen, turned by 180 degrees, fills resonator_out's lower right corner with its pins facing the
# channel; bias, mirrored, fills resonator_in's lower left corner, its pins facing up. Supplies,
# bias lines and agnd run up the left column, i1 and v2 up the right one. The prefilter stands under
# the core, left edges aligned, its supply pins under the left column.
set channel {241.0 0.9}
set out_y 373.14
set out_x -0.8
set clk_x 214.72
set clk_y [expr {$out_y - 17 - 78.615}]
set bias_x -15.96
set bias_y -23.1
set aaf_x -42.97
set aaf_top -162.0
set aaf_y [expr {$aaf_top - 136.85}]

load truldi -silent
box values 0 0 0 0
# instances named as in spice/truldi.sp, so that the extraction names inner nodes as the benches do
getcell resonator_in child 0 0 parent 0 0
identify xrin
getcell resonator_out child 0 0 parent [um $out_x] [um $out_y]
identify xrout
getcell clkgen 180 child 0 0 parent [um $clk_x] [um $clk_y]
identify xclk
getcell bias h child 0 0 parent [um $bias_x] [um $bias_y]
identify xbias
getcell aaf child 0 0 parent [um $aaf_x] [um $aaf_y]
identify xaaf

proc level {k} {
    global channel
    expr {[lindex $channel 0] + $k * [lindex $channel 1]}
}

# ---- phase channel and clkgen's supply ----
# Levels upwards from resonator_in: vss, vdd, clk, p1, p1b, p2b, p2, vss, each risen to from its
# clkgen pin, so that no two cross. The phase risers run on down onto resonator_in's phase
# tracks along its top edge. A vss plane on metal3 lies under the channel and under the column
# that carries the bundle up to resonator_out's phase pins.
set pin_y [expr {$clk_y - 5.8}]
set bridge_y 266.0
set clk_pins {vss 4.96 vdd 4.16 clk -12.16 p1 -13.76 p1b -14.56 p2b -15.36 p2 -16.16}
set in_track {p1 237.06 p1b 237.86 p2 238.66 p2b 239.46}
set order {vss vdd clk p1 p1b p2b p2}
set k 0
foreach net $order {
    set x [expr {$clk_x + [dict get $clk_pins $net]}]
    set y [level $k]
    set bottom [expr {[dict exists $in_track $net] ? [dict get $in_track $net] : $y}]
    if {$net eq "clk"} {set bottom $bridge_y}
    vwire metal3 $x $bottom $pin_y
    via 3 $x [expr {$net eq "clk" ? $bridge_y : $y}]
    if {[dict exists $in_track $net]} {via 2 $x $bottom}
    set riser($net) $x
    incr k
}

# inner column, from resonator_out's edge outwards: vss, p2, p2b, p1b, p1, clk, vss
set edge -26.27
set column {vss_in p2 p2b p1b p1 clk vss}
set k 0
foreach net $column {
    set col($net) [expr {$edge - 0.8 - 0.8 * $k}]
    incr k
}
set plane_left [expr {$col(vss) - 0.3}]
set plane_right 196.3
set top_level [level 7]
rect metal3 $plane_left [expr {[level 0] - 0.5}] $plane_right [expr {$top_level + 0.2}]
rect metal3 $plane_left [expr {[level 0] - 0.5}] [expr {$edge - 0.5}] [expr {$out_y + 202.6}]

# resonator_out's phase pins, on its left edge; the stacks of neighbouring lines sit diagonally
# 0.8 um apart, so their metal3 pads are kept to 0.5 um
proc bundlevia {x y} {
    via 2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via 3 $x $y
}
set out_track {p1 203.5 p1b 204.3 p2 205.1 p2b 205.9}
foreach net {p2 p2b p1b p1} {
    set y [level [lsearch $order $net]]
    set py [expr {$out_y + [dict get $out_track $net]}]
    hwire metal4 $y [expr {$col($net) - 0.2}] $riser($net)
    vwire metal4 $col($net) [expr {$y - 0.2}] $py
    bundlevia $col($net) $py
    hwire metal2 $py $col($net) [expr {$edge + 0.2}]
}

# clk runs up the column to resonator_out's foot, then out to the left edge
set left -42.97
set clk_exit [expr {$out_y + 0.5}]
# Left whole, clk's 380 um of metal4 would charge the gates at clkgen's input beyond the kit's
# antenna ratio: it joins them through a metal5 bridge beside clkgen's pins, so that the gates see
# only the bridge's pads while metal4 is etched.
set bridge_x [expr {$riser(clk) + 4.4}]
foreach x [list $riser(clk) $bridge_x] {
    rect metal4 [expr {$x - 0.78}] [expr {$bridge_y - 0.78}] [expr {$x + 0.78}] [expr {$bridge_y + 0.78}]
    box values [um [expr {$x - 0.59}]] [um [expr {$bridge_y - 0.59}]] [um [expr {$x + 0.59}]] [um [expr {$bridge_y + 0.59}]]
    sky130::via4_draw
}
rect metal5 [expr {$riser(clk) - 0.8}] [expr {$bridge_y - 0.8}] [expr {$bridge_x + 0.8}] [expr {$bridge_y + 0.8}]
vwire metal4 $bridge_x [expr {[level 2] - 0.2}] $bridge_y
hwire metal4 [level 2] [expr {$col(clk) - 0.2}] [expr {$bridge_x + 0.2}]
vwire metal4 $col(clk) [expr {[level 2] - 0.2}] [expr {$clk_exit + 0.2}]
hwire metal4 $clk_exit $left [expr {$col(clk) + 0.2}]

# the shields: the lower vss level runs out as the outer one, the top level as the inner one,
# both tied to the plane along their length
hwire metal4 [level 0] [expr {$col(vss) - 0.2}] $riser(vss)
vwire metal4 $col(vss) [expr {[level 0] - 0.2}] [expr {$out_y - 0.3}]
hwire metal4 $top_level [expr {$col(vss_in) - 0.2}] [expr {$riser(p2) - 0.6}]
vwire metal4 $col(vss_in) [expr {$top_level - 0.2}] [expr {$out_y + 202.0}]
for {set x [expr {$plane_right - 0.5}]} {$x > $col(vss_in)} {set x [expr {$x - 20}]} {
    via 3 $x [level 0]
    via 3 $x $top_level
}
for {set y [expr {$top_level + 10}]} {$y < $out_y + 200} {set y [expr {$y + 20}]} {
    via 3 $col(vss_in) $y
    if {$y < $out_y - 1} {via 3 $col(vss) $y}
}

# clkgen's vdd: across the channel on metal4, then under the plane on metal2 to the left column
set vdd_drop [expr {$plane_right + 0.7}]
hwire metal4 [level 1] $vdd_drop $riser(vdd)
stackvia 2 4 $vdd_drop [level 1]

# ---- left column: supplies, bias lines and agnd ----
# From the plane outwards: vss and vdd (1.2 um), then each bias line between vss shields, agnd
# outermost. bias's pins rise to one level each and run out to their lines without crossing.
set x0 [expr {$plane_left - 0.6}]
array set line [list vss $x0 vdd [expr {$x0 - 1.6}]]
set k 0
foreach net {sh vbn sh vbp sh vcn sh vcp sh agnd} {
    set x [expr {$x0 - 2.8 - 0.8 * $k}]
    if {$net eq "sh"} {lappend shields $x} else {set line($net) $x}
    incr k
}
hwire metal2 [level 1] $line(vdd) $vdd_drop
via 2 $line(vdd) [level 1]

set bias_top [expr {$bias_y + 0.5}]
set bias_pins {range -15.36 vcp -14.56 vcn -13.76 vbp -12.96 vbn -12.16 vdd 12.16 vss 12.96}
set k 0
foreach {net dx} $bias_pins {
    set x [expr {$bias_x + $dx}]
    set y [expr {-21.6 + 0.8 * $k}]
    vwire metal3 $x [expr {$bias_top - 0.2}] $y
    via 2 $x $y
    if {$net eq "range"} {
        hwire metal2 $y $left $x
        pin range metal2 [expr {$left + 0.2}] $y
    } else {
        hwire metal2 $y $line($net) $x
        via 2 $line($net) $y
        set start($net) $y
    }
    incr k
}

# the pins of both resonators on their left edges (offset from each one's origin)
set in_pins {vdd -15.1 vss -14.3 vbn -9.5 vcn -8.7 vcp -7.9 vbp -7.1 agnd -6.3}
set out_pins {vdd -14.3 vss -13.5 vbn -9.5 vcn -8.7 vcp -7.9 vbp -7.1 agnd -6.3}
set start(agnd) -6.3
set strap_vss [expr {$out_y - 4.5}]
set strap_vdd [expr {$out_y - 3.5}]
foreach net {vss vdd vbn vbp vcn vcp agnd} {
    set w [expr {$net in {vss vdd} ? 1.2 : 0.4}]
    set y2 [expr {$out_y + [dict get $out_pins $net]}]
    if {$net eq "vss"} {set y2 [expr {$strap_vss + 0.4}]}
    if {$net eq "vdd"} {set y2 [expr {$strap_vdd + 0.2}]}
    vwire metal3 $line($net) $start($net) $y2 $w
    foreach {origin pins} [list 0 $in_pins $out_y $out_pins] {
        set y [expr {$origin + [dict get $pins $net]}]
        via 2 $line($net) $y
        hwire metal2 $y $line($net) [expr {$edge + 0.2}]
    }
}
foreach x $shields {
    vwire metal3 $x -16.2 [expr {$strap_vss + 0.2}]
    via 3 $x $strap_vss
}
via 3 $line(vss) $strap_vss
hwire metal4 $strap_vss $left $line(vss)
hwire metal3 $strap_vdd $left $line(vdd)

# ---- right column: i1 and v2 between vss shields; out on the right edge ----
set r_edge 221.07
set out_right [expr {$out_x + 219.47}]
array set rline {sh1 221.87 i1 222.67 sh2 223.47 v2 224.27}
foreach {net y_in y_out} {i1 -11.1 -12.7 v2 -12.7 -11.1} {
    set y2 [expr {$out_y + $y_out}]
    hwire metal2 $y_in [expr {$r_edge - 0.2}] $rline($net)
    via 2 $rline($net) $y_in
    vwire metal3 $rline($net) $y_in $y2
    via 2 $rline($net) $y2
    hwire metal2 $y2 [expr {$out_right - 0.2}] $rline($net)
}
foreach net {sh1 sh2} {
    vwire metal3 $rline($net) -10.3 [expr {$out_y - 14.0}]
    via 3 $rline($net) [level 0]
}
hwire metal4 [level 0] $riser(vss) $rline(sh2)

# ---- the prefilter: its column from the left one, ins up to resonator_in's input ----
# Each line drops on metal4 from the foot of its line in the left column, over bias, onto its pin on
# aaf's top edge; range leaves its metal2 track to bias. The shields drop with them.
set aaf_pins {agnd 0.2 range 3.4 vbn 6.6 vdd 8.6 vss 10.2 sh1 1.0 sh2 5.8 sh3 7.4}
set foot [list agnd $start(agnd) vbn $start(vbn) vdd $start(vdd) vss $start(vss) \
    sh1 -16.2 sh2 -16.2 sh3 -16.2]
set pin_y [expr {$aaf_top - 0.3}]
# agnd's vias sit 10 nm right of its line, so that their metal3 stays inside the left edge.
foreach {net dx} $aaf_pins {
    set x [expr {$aaf_x + $dx}]
    set vx [expr {max($x, $left + 0.21)}]
    set w [expr {$net in {vdd vss} ? 1.2 : 0.4}]
    if {$net eq "range"} {
        set y0 -21.6
        stackvia 2 4 $x $y0
    } else {
        set y0 [expr {[dict get $foot $net] + 0.3}]
        via 3 $vx $y0
    }
    vwire metal4 $x [expr {$pin_y - 0.2}] [expr {$y0 + 0.2}] $w
    via 3 $vx $pin_y
}
set ins_x [expr {$aaf_x + 257.45}]
set ins_rise 221.87
set jog_y [expr {$aaf_top + 1.0}]
vwire metal3 $ins_x [expr {$aaf_top - 0.2}] [expr {$jog_y + 0.2}]
via 2 $ins_x $jog_y
hwire metal2 $jog_y [expr {$ins_x - 0.2}] [expr {$ins_rise + 0.2}]
via 2 $ins_rise $jog_y
vwire metal3 $ins_rise [expr {$jog_y - 0.2}] -13.3
via 2 $ins_rise -13.5
hwire metal2 -13.5 [expr {$r_edge - 0.2}] [expr {$ins_rise + 0.2}]

# ---- top-level pins on the core's edges ----
set in_x [expr {$aaf_x + 69.665}]
set in_y [expr {$aaf_y - 46.995}]
vwire metal3 $in_x [expr {$in_y - 0.3}] [expr {$in_y + 0.5}]
pin in metal3 $in_x $in_y
pin out metal3 $rline(v2) 100.0
pin clk metal4 [expr {$left + 0.2}] $clk_exit
pin agnd metal3 $line(agnd) 100.0
pin vdd metal3 [expr {$left + 0.2}] $strap_vdd
pin vss metal4 [expr {$left + 0.2}] $strap_vss

# the inner nets keep their schematic names in the extraction
proc name {net layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.3 0 0 0 c $layer
}
foreach net {p1 p1b p2 p2b} {name $net metal4 $col($net) [expr {[level 6] + 20}]}
foreach net {vbn vbp vcn vcp} {name $net metal3 $line($net) 100.0}
name i1 metal3 $rline(i1) 100.0
name ins metal3 $ins_rise -50.0

save truldi
gds write truldi.gds
quit -noprompt
