# aaf drawn in Magic (sky130A); run in build/blocks by `make layout-blocks`.

source [file join [file dirname [info script]] draw.tcl]

# ---- counts and sizes: spice/aaf.sp (truldi.aaf.DRAWN) and xschem/aaf_amp.sch ----
# segment: length of each of the four res_high_po segments of R1 and of R2 (W 0.69 um).
# c1, c2: units of C1 and C2, each with an equal slow-mode copy; hold: the hold capacitor at ins.
# columns: active units a row of the section's array, between the dummies at its ends.
set sections {
    a {segment 42.89 c1 370 c2 25 hold 0 columns 31}
    b {segment 48.87 c1 141 c2 100 hold 50 columns 24}
}
set cc_units 60
set rz_length 10.0
# finger widths in um (fw), as floats: the drawing procedures halve them
set amp_sizes {
    mirror {type pfet_01v8_lvt fw 4.0 l 0.5 nf 1}
    output {type pfet_01v8_lvt fw 5.0 l 0.5 nf 4}
    pair   {type nfet_01v8_lvt fw 7.0 l 0.5 nf 4}
    tail   {type nfet_01v8     fw 2.0 l 1   nf 2}
    sink   {type nfet_01v8     fw 2.0 l 1   nf 5}
}
set switch_sizes {
    n    {type nfet_01v8_lvt fw 3.0 l 0.15 nf 2}
    p    {type pfet_01v8_lvt fw 4.0 l 0.35 nf 2}
    invp {type pfet_01v8     fw 2.0 l 0.15 nf 1}
    invn {type nfet_01v8     fw 1.0 l 0.15 nf 1}
}

# ---- unit capacitor arrays ----
# Each row's bottom plates are one metal3 strip, led out to the right under the bottom-plate buses
# (metal4). Each top plate drops on metal4 to its row's track in the channel below, and the tracks
# run out to the left onto the top-plate buses (metal3); the hold capacitor's tracks end on the
# output bus on the right instead. A dummy's top plate is tied to its own strip. Rows sit 1.34 um of
# unrelated metal3 from the next row's capm (capm.11), columns 0.85 um apart.
set pitch_x 3.85
set pitch_y 4.55
set track 1.895
set row0 2.2


# positions of one group of rows, nearest its centre first, in point-symmetric pairs
proc group_pairs {rows cols} {
    global pitch_x pitch_y
    set r0 [tcl::mathfunc::min {*}$rows]
    set r1 [tcl::mathfunc::max {*}$rows]
    set rc [expr {($r0 + $r1) / 2.0}]
    set cc [expr {($cols + 1) / 2.0}]
    set all {}
    foreach r $rows {
        for {set c 1} {$c <= $cols} {incr c} {
            set d [expr {hypot(($c - $cc) * $pitch_x, ($r - $rc) * $pitch_y)}]
            lappend all [list [format %012.4f $d] $r $c]
        }
    }
    set pairs {}
    set seen [dict create]
    foreach p [lsort -index 0 $all] {
        lassign $p d r c
        if {[dict exists $seen $r,$c]} continue
        set mr [expr {$r0 + $r1 - $r}]
        set mc [expr {$cols + 1 - $c}]
        dict set seen $r,$c 1
        if {$mr in $rows && !($mr == $r && $mc == $c) && ![dict exists $seen $mr,$mc]} {
            dict set seen $mr,$mc 1
            lappend pairs [list $r,$c $mr,$mc]
        } else {
            lappend pairs [list $r,$c]
        }
    }
    return $pairs
}

# The rows of a section's array, bottom to top: a dummy row, Cc, the rows of C1's copy, of C1, of C2
# and of its copy in ABBA order, of C1, of C1's copy, the hold capacitor, a dummy row. C1 and its
# copy each take half their rows on either side of the middle, so both share the middle as their
# centroid. Each row holds one capacitor, and the copy's rows lie beyond C1's, so that the copy's
# plates and tracks, which float in the fast mode, meet C1's at two rows only. In its rows a
# capacitor takes the positions nearest their centre; the rest are dummies. Returns the capacitor
# of each row and the capacitor at each row,column ("" a dummy).
proc plan {caps cols} {
    foreach {name top bottom units} $caps {set rows($name) [expr {($units + $cols - 1) / $cols}]}
    foreach name {c1 c1s} {
        if {$rows($name) % 2} {error "$name takes $rows($name) rows, which do not split into two halves"}
    }
    set split [concat [lrepeat [expr {$rows(c1) / 2}] c1] [lrepeat [expr {$rows(c1s) / 2}] c1s]]
    set middle {}
    for {set i 0} {[llength $middle] < $rows(c2) + $rows(c2s)} {incr i} {
        foreach name [expr {$i % 2 ? {c2s c2} : {c2 c2s}}] {
            if {[llength [lsearch -all $middle $name]] < $rows($name)} {lappend middle $name}
        }
    }
    set order [list "" {*}[lrepeat $rows(cc) cc] {*}[lreverse $split] {*}$middle {*}$split \
        {*}[lrepeat $rows(hold) hold] ""]

    set map [dict create]
    for {set r 0} {$r < [llength $order]} {incr r} {
        for {set c 0} {$c <= $cols + 1} {incr c} {dict set map $r,$c ""}
    }
    foreach {name top bottom units} $caps {
        if {$units == 0} continue
        set n 0
        foreach pair [group_pairs [lsearch -all $order $name] $cols] {
            foreach p $pair {
                if {$n < $units} {dict set map $p $name}
                incr n
            }
        }
    }
    return [list $order $map]
}

# Draw an array into the current cell, origin at column 0 of the bottom row's foot. Returns a dict:
# left {net x}, right {net x}, width, height.
proc array_draw {caps cols order map {right_tops {}}} {
    global pitch_x pitch_y track row0
    foreach {name top bottom units} $caps {dict set plates $name [list $top $bottom]}
    set last [expr {($cols + 1) * $pitch_x}]
    set rows [llength $order]

    # nets of the buses: tops in order of first use, bottoms in a fixed order
    set left_nets {}
    foreach {name top bottom units} $caps {
        if {$units > 0 && $top ni $left_nets && $top ni $right_tops} {lappend left_nets $top}
    }
    set bottoms {vss}
    foreach {name top bottom units} $caps {if {$units > 0} {lappend bottoms $bottom}}
    set right_nets {}
    foreach b {out z vss agnd s2} {if {$b in $bottoms} {lappend right_nets $b}}
    set k 0
    foreach net $left_nets {dict set lx $net [expr {-3.1 - 0.8 * $k}]; incr k}
    set k 0
    foreach net $right_nets {dict set rx $net [expr {$last + 2.7 + 0.8 * $k}]; incr k}
    set strip_end [expr {[dict get $rx [lindex $right_nets end]] + 0.5}]

    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$row0 + $r * $pitch_y}]
        set cap [lindex $order $r]
        set bottom [expr {$cap eq "" ? "vss" : [lindex [dict get $plates $cap] 1]}]
        rect metal3 -1.7 [expr {$y - 1.7}] $strip_end [expr {$y + 1.7}]
        via 3 [dict get $rx $bottom] $y
        dict lappend reach_right $bottom $y

        # units, each top plate down to the row's track below it; dummies tied to the strip
        set xs {}
        for {set c 0} {$c <= $cols + 1} {incr c} {
            set x [expr {$c * $pitch_x}]
            getcell aaf_unit child 0 0 parent [um $x] [um $y]
            if {[dict get $map $r,$c] eq ""} {
                rect metal4 [expr {$x + 1.2}] [expr {$y - 0.3}] [expr {$x + 2.09}] [expr {$y + 0.3}]
                via 3 [expr {$x + 1.925}] $y
                continue
            }
            rect metal4 [expr {$x - 0.5}] [expr {$y - 1.2}] [expr {$x + 0.5}] [expr {$y - $track - 0.17}]
            lappend xs $x
        }
        if {![llength $xs]} continue
        set net [lindex [dict get $plates $cap] 0]
        set ty [expr {$y - $track}]
        if {$net in $right_tops} {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
            set x2 [expr {[dict get $rx $net] + 0.2}]
            dict lappend reach_right $net $ty
        } else {
            set x1 [expr {[dict get $lx $net] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
            via 3 [dict get $lx $net] $ty
            dict lappend reach_left $net $ty
        }
        hwire metal4 $ty $x1 $x2 0.34
    }

    # buses down to the cell's foot
    dict for {net ys} $reach_left {
        vwire metal3 [dict get $lx $net] 0 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    dict for {net ys} $reach_right {
        vwire metal4 [dict get $rx $net] 0 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    return [dict create left $lx right $rx width $strip_end \
        height [expr {$row0 + ($rows - 1) * $pitch_y + 1.7}]]
}

proc array_cell {name caps cols} {
    load $name
    lassign [plan $caps $cols] order map
    set geometry [array_draw $caps $cols $order $map {out}]
    save $name
    return $geometry
}

# ---- R1 and R2 of a section: ten res_high_po bodies in one guard ring ----
# D A B B A A B B A D: A (R1) and B (R2) share one centroid, the dummies at the ends have both
# ends on the ring. R1 runs from in (body 1) through bodies 4, 5 to 8, R2 from 7 (mid, joined to 8)
# through 6, 3 to 2 (inp). Links between neighbours are metal1, the longer ones metal2 over them.
# The terminals leave the foot of bodies 1, 2 and 7-8 on metal2, beyond the ring, with the ring's tie;
# returns their ends {net {x y}} in the cell.
proc rpair_cell {name length} {
    load $name
    set p 1.17
    set e [expr {$length / 2 + 1.0}]
    set ringx [expr {4.5 * $p + 0.345 + 0.565}]
    place res_high_po_0p69 [list w 0.69 l $length nx 10 viagl 100 viagr 100] 0 0
    for {set k 0} {$k < 10} {incr k} {set bx($k) [expr {($k - 4.5) * $p}]}
    set bx(7.5) [expr {3 * $p}]
    foreach {a b y} [list 2 3 $e 6 7 $e 4 5 -$e 7 8 -$e] {
        rect metal1 $bx($a) [expr {$y - 0.3}] $bx($b) [expr {$y + 0.3}]
    }
    foreach {a b y} [list 1 4 $e 5 8 $e 3 6 -$e] {
        via 1 $bx($a) $y
        via 1 $bx($b) $y
        hwire metal2 $y $bx($a) $bx($b) 0.3
    }
    foreach k {0 9} s {-1 1} {
        foreach y [list $e -$e] {
            rect metal1 [expr {$bx($k) + $s * 0.2}] [expr {$y - 0.4}] [expr {$s * ($ringx + 0.1)}] [expr {$y + 0.4}]
        }
    }
    set ends {}
    foreach {net x reach} [list in $bx(1) 2.4 mid $bx(7.5) 3.2 inp $bx(2) 4.0 vss -$ringx 4.8] {
        via 1 $x -$e
        vwire metal2 $x [expr {-$e - $reach - 0.15}] [expr {-$e + 0.13}] 0.3
        dict set ends $net [list $x [expr {-$e - $reach}]]
    }
    save $name
    return [list $ends [expr {$e + 1.855}]]
}

# ---- small stacks: the amplifier, the switches, the inverter ----
# Each is one stack of the kit's devices with its spines, ports on the top edge. Returns the port
# lines {net x} and the cell's box.
proc stack_cell {name rows signals ports} {
    global line reach
    load $name
    lines $rows $signals
    stack $rows
    spines 0.5 $ports
    foreach net $ports {pin $net metal3 [dict get $line $net] 0.3}
    save $name
    set at {}
    foreach net $ports {dict set at $net [dict get $line $net]}
    return [list $at [cellbox $name]]
}

proc device {table key} {
    set d [dict get $table $key]
    list [dict get $d type] [dict get $d fw] [dict get $d l]
}

# M1's gate is the amplifier's output: the follower's feedback is drawn inside the cell.
proc amp_cell {} {
    global amp_sizes
    foreach d {mirror output pair tail sink} {set nf($d) [dict get $amp_sizes $d nf]}
    # M3 and M4 share their source column when single-fingered
    if {$nf(mirror) == 1} {
        set mirror [list {d1 vdd d2} {d1 d1}]
    } else {
        set mirror [pair d1 d2 vdd $nf(mirror) d1 d1]
    }
    set rows [list \
        [list {*}[device $amp_sizes mirror] {*}$mirror vdd 0.8] \
        [list {*}[device $amp_sizes output] [alternate vdd out $nf(output)] [repeat d2 $nf(output)] vdd 0.8] \
        [list {*}[device $amp_sizes pair] {*}[pair d1 d2 tail $nf(pair) out inp] vss 2.5] \
        [list {*}[device $amp_sizes tail] [alternate vss tail $nf(tail)] [repeat vbn $nf(tail)] vss 0.8] \
        [list {*}[device $amp_sizes sink] [alternate out vss $nf(sink)] [repeat vbn $nf(sink)] vss 0.8] \
    ]
    stack_cell aaf_amplifier $rows {d1 tail vbn out d2 inp} {inp d2 out vbn vdd vss}
}

proc tgate_cell {} {
    global switch_sizes
    set np [dict get $switch_sizes p nf]
    set nn [dict get $switch_sizes n nf]
    set rows [list \
        [list {*}[device $switch_sizes p] [alternate s1 mid $np] [repeat rangeb $np] vdd 0.8] \
        [list {*}[device $switch_sizes n] [alternate s1 mid $nn] [repeat range $nn] vss 2.5] \
    ]
    stack_cell aaf_tgate $rows {rangeb range mid s1} {rangeb range mid s1 vdd vss}
}

proc switch_cell {} {
    global switch_sizes
    set nf [dict get $switch_sizes n nf]
    set rows [list [list {*}[device $switch_sizes n] [alternate agnd s2 $nf] [repeat range $nf] vss 0.8]]
    stack_cell aaf_switch $rows {range agnd s2} {range agnd s2 vss}
}

proc inverter_cell {} {
    global switch_sizes
    set rows [list \
        [list {*}[device $switch_sizes invp] {rangeb vdd} {range} vdd 0.8] \
        [list {*}[device $switch_sizes invn] {rangeb vss} {range} vss 2.5 [narrow rangeb vss]] \
    ]
    stack_cell aaf_inverter $rows {range rangeb} {range rangeb vdd vss}
}

# Rz: one res_high_po body, out at its head and z at its foot, each led right on metal2; the ring
# tied on the left. Returns {net {x y}} of the lead ends.
proc rz_cell {} {
    global rz_length
    load aaf_rz
    set e [expr {$rz_length / 2 + 1.0}]
    place res_high_po_0p69 [list w 0.69 l $rz_length viagl 100 viagr 100] 0 0
    set ends {}
    foreach {net x y} [list out 1.6 $e z 2.4 -$e vss -1.7 0] {
        set from [expr {$net eq "vss" ? -0.91 : 0}]
        via 1 $from $y
        hwire metal2 $y [expr {min($from, $x) - 0.15}] [expr {max($from, $x) + 0.15}] 0.3
        dict set ends $net [list $x $y]
    }
    save aaf_rz
    return $ends
}

# ---- the prefilter ----
# The two sections' arrays stand side by side, a on the left; under them a channel of metal2
# tracks, then each section's devices in a band, left to right: the tgate under the top-plate
# buses, R1 and R2 turned on their side, the amplifier, Rz, and the switch of C2's copy under the
# bottom-plate buses. The supplies, bias and range come down a column on the left edge from their
# pins on the top edge (the top level's columns lie above); ins leaves up the right edge and in
# through the bottom edge.
# Channel levels, from the arrays down: the amplifiers' second-stage inputs, then the inputs and
# outputs, z, mid, the link from section a to section b, then the rails, each bias line between
# vss lines. Every span of a level is checked against the others on it.
set levels {d2 signal z mid link vss agnd vss vbn vss vdd range rangeb}
set column {agnd 0.2 shield 1.0 range 3.4 shield 5.8 vbn 6.6 shield 7.4 vdd 8.6 vss 10.2}
set wide {vdd vss}

proc level_y {name {k 0}} {
    global levels
    expr {-1.2 - 0.8 * [lindex [lsearch -all $levels $name] $k]}
}

# a connection on a level: net, segment and x, with the via it lands with
proc tap {seg x kind} {
    global taps
    lassign $seg name net k
    if {$k eq ""} {set k 0}
    dict lappend taps [list $name $net $k] [list $x $kind]
}

proc aaf_cell {} {
    global sections cc_units levels column wide taps
    set taps [dict create]
    unit_cell aaf_unit
    foreach {s table} $sections {
        dict with table {}
        set caps($s) [list cc d2 z $cc_units c2 inp agnd $c2 c2s inp s2 $c2 c1 mid out $c1 c1s s1 out $c1 \
            hold out vss $hold]
        set geo($s) [array_cell aaf_array_$s $caps($s) $columns]
        set rp($s) [rpair_cell aaf_rpair_$s $segment]
    }
    lassign [amp_cell] amp_at amp_box
    lassign [tgate_cell] tg_at tg_box
    lassign [switch_cell] sw_at sw_box
    lassign [inverter_cell] inv_at inv_box
    set rz [rz_cell]
    set rz_box [cellbox aaf_rz]

    load aaf
    set y_band [expr {[level_y rangeb] - 1.0}]

    # arrays
    set x 17.0
    foreach s {a b} {
        set X($s) $x
        getcell aaf_array_$s child 0 0 parent [um $x] 0
        dict for {net lx} [dict get $geo($s) left] {set L($s,$net) [expr {$x + $lx}]}
        dict for {net rx} [dict get $geo($s) right] {set R($s,$net) [expr {$x + $rx}]}
        set top($s) [dict get $geo($s) height]
        set x [expr {$R($s,s2) + 7.5}]
    }
    set x_ins [expr {$X(b) + [dict get $geo(b) width] + 1.2}]
    set y_top [expr {max($top(a), $top(b)) + 1.0}]

    # bands
    set y_low 0
    foreach s {a b} {
        # tgate, mirrored: its s1, mid, range and rangeb spines under the top-plate buses
        set xt [expr {$L($s,s1) + [dict get $tg_at s1]}]
        getcell aaf_tgate h child 0 0 parent [um $xt] [um [expr {$y_band - 0.5}]]
        lassign $tg_box bx1 by1 bx2 by2
        set edge [expr {$xt - $bx1}]
        set y_low [expr {min($y_low, $y_band - 0.5 + $by1)}]
        foreach net {vdd vss range rangeb} {
            lappend port($s,$net) [expr {$xt - [dict get $tg_at $net]}]
        }

        # R1 and R2, turned by 270 degrees: (x, y) in the cell lands at (xr - y, yr + x)
        lassign $rp($s) ends half
        set yr [expr {$y_band - 6.8}]
        set xr [expr {$edge + 0.6 + $half}]
        getcell aaf_rpair_$s 270 child 0 0 parent [um $xr] [um $yr]
        set y_low [expr {min($y_low, $yr - 6.4)}]
        dict for {net at} $ends {
            lassign $at cx cy
            set rpx($s,$net) [expr {$xr - $cy}]
            set rpy($s,$net) [expr {$yr + $cx}]
            via 2 $rpx($s,$net) $rpy($s,$net)
        }
        set edge [expr {$rpx($s,vss) + 0.6}]

        # amplifier, mirrored: inp, d2 and out leftmost
        lassign $amp_box bx1 by1 bx2 by2
        set xm [expr {$edge + $bx2 + 0.3}]
        getcell aaf_amplifier h child 0 0 parent [um $xm] [um [expr {$y_band - 0.5}]]
        set y_low [expr {min($y_low, $y_band - 0.5 + $by1)}]
        foreach net {inp d2 out vbn vdd vss} {set amp($s,$net) [expr {$xm - [dict get $amp_at $net]}]}
        set edge [expr {$xm - $bx1}]

        # Rz
        lassign $rz_box bx1 by1 bx2 by2
        set xz [expr {$edge + 0.6 - $bx1}]
        set yz [expr {$y_band - 0.3 - $by2}]
        getcell aaf_rz child 0 0 parent [um $xz] [um $yz]
        set y_low [expr {min($y_low, $yz + $by1)}]
        dict for {net at} $rz {
            lassign $at cx cy
            set rzx($s,$net) [expr {$xz + $cx}]
            set rzy($s,$net) [expr {$yz + $cy}]
            via 2 $rzx($s,$net) $rzy($s,$net)
        }
        set edge [expr {$xz + $bx2}]

        # range inverter, in section a's band
        if {$s eq "a"} {
            lassign $inv_box bx1 by1 bx2 by2
            set xi [expr {$edge + 0.6 - $bx1}]
            getcell aaf_inverter child 0 0 parent [um $xi] [um [expr {$y_band - 0.5}]]
            set y_low [expr {min($y_low, $y_band - 0.5 + $by1)}]
            foreach net {range rangeb vdd vss} {lappend port(a,$net) [expr {$xi + [dict get $inv_at $net]}]}
            set edge [expr {$xi + $bx2}]
        }

        # switch of C2's copy: its range, agnd and s2 spines under the vss, agnd and s2 buses
        lassign $sw_box bx1 by1 bx2 by2
        set xw [expr {$R($s,vss) - [dict get $sw_at range]}]
        if {$xw + $bx1 < $edge + 0.5} {error "section $s: the devices under the array overlap"}
        getcell aaf_switch child 0 0 parent [um $xw] [um [expr {$y_band - 0.5}]]
        set y_low [expr {min($y_low, $y_band - 0.5 + $by1)}]
        foreach net {range agnd vss} {lappend port($s,$net) [expr {$xw + [dict get $sw_at $net]}]}
        set sw($s,s2) [expr {$xw + [dict get $sw_at s2]}]
    }

    set y_bottom [expr {$y_low - 1.0}]

    # ---- connections onto the levels ----
    foreach s {a b} {
        # top-plate buses down to their levels; mid and s1 on to the tgate
        tap [list d2 d2_$s] $L($s,d2) via2
        tap [list signal inp_$s] $L($s,inp) via2
        tap [list mid mid_$s] $L($s,mid) via2
        vwire metal3 $L($s,d2) [expr {[level_y d2] - 0.2}] 0.2
        vwire metal3 $L($s,inp) [expr {[level_y signal] - 0.2}] 0.2
        foreach net {mid s1} {vwire metal3 $L($s,$net) [expr {$y_band - 0.2}] 0.2}

        # bottom-plate buses
        tap [list signal out_$s] $R($s,out) stack
        tap [list z z_$s] $R($s,z) stack
        tap [list vss vss] $R($s,vss) stack
        tap [list agnd agnd] $R($s,agnd) stack
        set deepest [expr {$s eq "a" ? [level_y link] : [level_y signal]}]
        vwire metal4 $R($s,out) [expr {$deepest - 0.3}] 0.2
        vwire metal4 $R($s,z) [expr {[level_y z] - 0.3}] 0.2
        vwire metal4 $R($s,vss) [expr {[level_y vss] - 0.3}] 0.2
        vwire metal4 $R($s,agnd) [expr {[level_y agnd] - 0.3}] 0.2
        vwire metal4 $R($s,s2) [expr {$y_band - 0.35}] 0.2
        via 3 $R($s,s2) [expr {$y_band - 0.2}]

        # risers from the band
        foreach {net seg} [list inp [list signal inp_$s] d2 [list d2 d2_$s] out [list signal out_$s] \
            vbn {vbn vbn} vdd {vdd vdd} vss {vss vss 2}] {
            riser $seg $amp($s,$net) [expr {$y_band - 0.2}]
        }
        riser [list signal inp_$s] $rpx($s,inp) $rpy($s,inp)
        riser [list mid mid_$s] $rpx($s,mid) $rpy($s,mid)
        riser {vss vss 2} $rpx($s,vss) $rpy($s,vss)
        riser [list signal out_$s] $rzx($s,out) $rzy($s,out)
        riser [list z z_$s] $rzx($s,z) $rzy($s,z)
        riser {vss vss 2} $rzx($s,vss) $rzy($s,vss)
        foreach {net seg} {vdd {vdd vdd} vss {vss vss 2} range {range range} rangeb {rangeb rangeb} agnd {agnd agnd}} {
            if {![info exists port($s,$net)]} continue
            foreach px $port($s,$net) {riser $seg $px [expr {$y_band - 0.2}]}
        }
    }

    # section a's output to section b's input; in from the bottom edge
    tap {link link} $R(a,out) stack
    riser {link link} $rpx(b,in) $rpy(b,in)
    vwire metal3 $rpx(a,in) $y_bottom [expr {$rpy(a,in) + 0.2}]
    pin in metal3 $rpx(a,in) [expr {$y_bottom + 0.3}]

    # ins up the right edge
    tap {signal out_b} $x_ins via2
    vwire metal3 $x_ins [expr {[level_y signal] - 0.2}] $y_top
    pin ins metal3 $x_ins [expr {$y_top - 0.3}]

    # the column from the top edge down to the rails
    foreach {net x} $column {
        set w [expr {$net in $wide ? 1.2 : 0.4}]
        if {$net eq "shield"} {
            set targets [list {vss vss 0} {vss vss 1} {vss vss 2}]
        } elseif {$net eq "vss"} {
            set targets [list {vss vss 0} {vss vss 1} {vss vss 2}]
        } else {
            set targets [list [list $net $net]]
        }
        set y1 $y_top
        foreach seg $targets {
            lassign $seg name n k
            set y [level_y $name [expr {$k eq "" ? 0 : $k}]]
            tap $seg $x via2
            set y1 [expr {min($y1, $y)}]
        }
        vwire metal3 $x [expr {$y1 - 0.2}] $y_top $w
        if {$net ne "shield"} {pin $net metal3 $x [expr {$y_top - 0.3}]}
    }

    # ---- the levels ----
    set spans {}
    dict for {seg points} $taps {
        lassign $seg name net k
        set y [level_y $name $k]
        set xs [lmap t $points {lindex $t 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        foreach other $spans {
            lassign $other oy ox1 ox2 onet
            if {abs($oy - $y) < 1e-6 && $x1 < $ox2 + 0.3 && $x2 > $ox1 - 0.3} {
                error "level $name: $net overlaps $onet"
            }
        }
        lappend spans [list $y $x1 $x2 $net]
        hwire metal2 $y $x1 $x2
        foreach t $points {
            lassign $t x kind
            if {$kind eq "via2"} {via 2 $x $y} else {bundlevia $x $y}
        }
    }
    save aaf
    return [list $y_bottom $y_top]
}

# a riser on metal3 from a device port up to its level
proc riser {seg x y} {
    lassign $seg name net k
    set ly [level_y $name [expr {$k eq "" ? 0 : $k}]]
    vwire metal3 $x [expr {$y - 0.2}] [expr {$ly + 0.2}]
    tap $seg $x via2
}

# a metal4 bus onto a metal2 level: via2, a small metal3 pad, via3
proc bundlevia {x y} {
    via 2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via 3 $x $y
}

# ---- build ----
units internal
snap internal
aaf_cell
load aaf
gds write aaf.gds
quit -noprompt
