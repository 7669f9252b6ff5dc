# Drawing procedures shared by the layout scripts (Magic, sky130A): um grid, wires, vias, kit devices
# with their straps and guard rings, matched-pair finger patterns, device stacks and pins.

# ---- drawing helpers (um, on the 5 nm grid) ----
proc um {v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.4}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vwire {layer x y1 y2 {w 0.4}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}

proc via {n x y} {
    set s [dict get {1 0.26 2 0.28 3 0.32} $n]
    set h [expr {$s / 2}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::via${n}_draw
}

# vias from metal(n) up to metal(m) at one point, with pads big enough for metal3's minimum area
proc stackvia {n m x y} {
    for {set k $n} {$k < $m} {incr k} {
        via $k $x $y
        if {$k > 1} {rect metal$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
    }
}

# a kit device as its own cell, placed with its origin at (x, y)
proc place {device params x y} {
    global made
    set key "$device $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    }
    getcell $made($key) child 0 0 parent [um $x] [um $y]
}

proc pitch {l} {expr {$l < 0.19 ? 0.48 : $l + 0.29}}
proc padgap {type} {expr {[string match p* $type] ? 0.32 : 0.275}}

# ---- transistors with their straps ----
# cols: the net on each source/drain column; gates: the net on each finger, "=" for a dummy
# tied to its outer column. Every net leaves on a metal2 strap: supplies to the left spine,
# the rest to the right one, where each strap lands on its net's metal3 line.
set supplies {vdd vss}
set edges 0

proc mos {type fw l cols gates x y body {levels {}} {bodyy {}}} {
    global supplies
    set nf [llength $gates]
    set p [pitch $l]
    set pad [expr {$fw / 2 + [padgap $type]}]
    set ringx [expr {$nf * $p / 2 + 0.57}]
    set ringy [expr {$pad + 0.51}]
    place $type [list w $fw l $l nf $nf guard 1 viagl 100 viagr 100 topc 1 botc 1] $x $y

    # source and drain straps
    set nets [lsort -unique $cols]
    set n [llength $nets]
    set span [expr {$fw - 0.7}]
    set k 0
    foreach net $nets {
        set level($net) [expr {$n == 1 ? $y : $y - $span / 2 + $k * $span / ($n - 1)}]
        if {[dict exists $levels $net]} {set level($net) [expr {$y + [dict get $levels $net]}]}
        incr k
    }
    set k 0
    foreach net $cols {
        set cx [expr {$x + ($k - $nf / 2.0) * $p}]
        via 1 $cx $level($net)
        lappend xs($net) $cx
        incr k
    }
    foreach net $nets {strap $net $level($net) $xs($net)}

    # gates: the first net on the top contacts, a second one on the bottom ones;
    # under 0.26 um the kit alternates the contacts itself
    set k 0
    foreach net $gates {
        set fx [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}]
        if {$net eq "="} {
            set cx [expr {$k == 0 ? $fx - $p / 2 : $fx + $p / 2}]
            foreach s {1 -1} {
                rect metal1 [expr {$cx - 0.115}] [expr {$y + $s * ($fw / 2 - 0.05)}] \
                    [expr {$cx + 0.115}] [expr {$y + $s * ($pad + 0.115)}]
                rect metal1 $cx [expr {$y + $s * ($pad - 0.115)}] $fx [expr {$y + $s * ($pad + 0.115)}]
            }
        } else {
            if {$l < 0.26 && $nf > 1} {
                set s [expr {$k % 2 ? 1 : -1}]
            } else {
                if {![info exists side($net)]} {set side($net) [expr {[array size side] == 0 ? 1 : -1}]}
                set s $side($net)
            }
            via 1 $fx [expr {$y + $s * $pad}]
            lappend gx($net,$s) $fx
        }
        incr k
    }
    foreach key [array names gx] {
        lassign [split $key ,] net s
        strap $net [expr {$y + $s * $pad}] $gx($key)
    }
    # short contacts left alone are too small for metal1: join them, or grow them outwards
    if {$l < 0.45 && [array size side] == 2} {
        set half [expr {max($l / 2 - 0.02, 0.145)}]
        set k 0
        foreach net $gates {
            set fx [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}]
            if {$net eq "="} {incr k; continue}
            set s [expr {-$side($net)}]
            rect metal1 [expr {$fx - $half}] [expr {$y + $s * ($pad - 0.115)}] \
                [expr {$fx + $half}] [expr {$y + $s * ($pad + 0.185)}]
            incr k
        }
    }
    if {$l < 0.45 && [array size side] == 1} {
        set half [expr {max($l / 2 - 0.02, 0.145)}]
        set x1 [expr {$x + (0.5 - $nf / 2.0) * $p - $half}]
        # a single short finger's contact grows outwards to metal1's minimum area
        set h [expr {max(0.23, ceil(0.083 / (2 * ($x - $x1)) / 0.005) * 0.005)}]
        rect metal1 $x1 [expr {$y - $pad + 0.115 - $h}] [expr {2 * $x - $x1}] [expr {$y - $pad + 0.115}]
    }

    # body from the guard ring
    set by [expr {$y + ($bodyy eq "" ? 0.2 - $ringy : $bodyy)}]
    set bx [expr {$body in $supplies ? $x - $ringx : $x + $ringx}]
    via 1 $bx $by
    strap $body $by [list $bx]
    return [list $ringx $ringy]
}

# a metal2 strap from its columns to its net's spine line, with the landing via
# (in a cell with edges, straps stop at its edge for the level above to join)
proc strap {net y xs} {
    global line reach edges
    set lx [dict get $line $net]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], $lx) - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $lx) + 0.2}]
    if {$edges} {
        hwire metal2 $y [expr {$x1 + ($lx < $x1 + 0.3) * 0.2}] [expr {$x2 - ($lx > $x2 - 0.3) * 0.2}]
        return
    }
    hwire metal2 $y $x1 $x2
    via 2 $lx $y
    dict lappend reach $net $y
}

# metal3 spine lines over every landing; ports run on to the cell's top edge
proc spines {top ports} {
    global line reach
    dict for {net ys} $reach {
        set lx [dict get $line $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in $ports} {set y2 $top}
        vwire metal3 $lx $y1 $y2
    }
}

# device geometry before drawing: half width and half height of its guard ring
proc extent {type fw l nf} {
    set ringx [expr {$nf * [pitch $l] / 2 + 0.57}]
    set ringy [expr {$fw / 2 + [padgap $type] + 0.51}]
    list $ringx $ringy
}

# finger pattern of a matched pair sharing its source (nf fingers each). Even nf: dummies at
# both ends, drain columns in ABBA order, each feeding two fingers; the second of two rows swaps
# A and B. Odd nf: no dummies, A and B each take one end column of a single finger.
proc pair {a b s nf ga gb {swap 0}} {
    set order {}
    if {$nf % 2 == 0} {
        for {set k 0} {$k < $nf} {incr k} {lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ^ $swap}]}
        set cols [list $s $s]
        set gates [list =]
        foreach d $order {
            lappend cols [expr {$d ? $a : $b}] $s
            lappend gates {*}[lrepeat 2 [expr {$d ? $ga : $gb}]]
        }
        lappend cols $s
        lappend gates =
    } else {
        # mirrored pairs of columns split between A and B, each time towards equal centroids
        set order [lrepeat [expr {$nf + 1}] 0]
        lset order 0 1
        set lead 0
        for {set k 1} {$k <= ($nf - 1) / 2} {incr k} {
            set right [expr {$lead < (2 * $nf - 1) / 4.0}]
            lset order [expr {$right ? $nf - $k : $k}] 1
            set lead [expr {$lead + ($right ? 1 : -1) * ($nf - 2 * $k)}]
        }
        set order [lmap d $order {expr {$d ^ $swap}}]
        set cols {}
        foreach d $order {lappend cols [expr {$d ? $a : $b}] $s}
        set cols [lrange $cols 0 end-1]
        set gates {}
        for {set i 0} {$i < 2 * $nf} {incr i} {
            lappend gates [expr {[lindex $order [expr {($i + 1) / 2}]] ? $ga : $gb}]
        }
    }
    list $cols $gates
}

proc alternate {d s nf} {
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {lappend cols [expr {$k % 2 ? $s : $d}]}
    return $cols
}
proc repeat {net nf} {lrepeat $nf $net}

# spine positions from the widest device: supplies left of the stack, signals right of it
proc lines {devices right} {
    global line reach
    set xmax 0
    foreach d $devices {
        lassign $d type fw l cols gates
        set xmax [expr {max($xmax, [lindex [extent $type $fw $l [llength $gates]] 0])}]
    }
    set line [dict create vdd [expr {-$xmax - 1.3}] vss [expr {-$xmax - 2.1}]]
    set k 0
    foreach net $right {dict set line $net [expr {$xmax + 1.3 + 0.8 * $k}]; incr k}
    set reach [dict create]
}

# devices stacked downwards from y (default 0), centred on x = 0; returns the bottom edge
# Neighbouring pfets on vdd share one well, so the gaps between their wells are filled.
# A row may end in the strap levels of its nets (as mos takes them).
proc stack {devices {y 0}} {
    set well {}
    foreach d $devices {
        lassign $d type fw l cols gates body gap levels
        lassign [extent $type $fw $l [llength $gates]] rx ry
        set top [expr {$y - $gap}]
        set y [expr {$top - $ry}]
        mos $type $fw $l $cols $gates 0 $y $body $levels
        set bottom [expr {$y - $ry}]
        if {[string match p* $type] && $body eq "vdd"} {
            if {[llength $well]} {
                rect nwell [expr {-min($rx, [lindex $well 0]) - 0.265}] $bottom \
                    [expr {min($rx, [lindex $well 0]) + 0.265}] [lindex $well 1]
            }
            set well [list $rx $bottom]
        } else {
            set well {}
        }
        set y $bottom
    }
    return $y
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# strap levels for a single finger under 2 um, where the default levels would let the two
# straps touch: the upper one stays 0.54 um below the gate strap, the lower 0.54 um under it
proc narrow {d s} {list $d 0.235 $s -0.305}

proc size {table device key} {dict get [dict get $table $device] $key}

proc cellbox {name} {
    load $name
    select top cell
    lmap v [box values] {expr {$v / 200.0}}
}

# the capacitor unit of every array: the kit's 3 x 3 um MIM with its bottom-plate contact cut off,
# centred on its capm, saved as cell `name`. Every bottom plate is reached on metal3 from below or
# above, and the contact's metal4 would sit 0.75 um from the next unit's top plate.
proc unit_cell {name} {
    global made
    load $name
    place cap_mim_m3_1 {w 3 l 3} 0.73 0
    load $made(cap_mim_m3_1 [list w 3 l 3])
    box values [um 0.97] [um -2] [um 2.6] [um 2]
    erase via3
    erase metal4
    erase metal3
    save
    load $name
    save $name
}
