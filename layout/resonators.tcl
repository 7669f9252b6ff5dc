# resonator_out and resonator_in drawn in Magic (sky130A), one a run (CELL set to its name); run in
# build/layout by `make layout`.

# ---- sizes and counts ----
# Finger counts follow the schematics; w is the total width, as there.
set ota_sizes {
    source  {type pfet_01v8     w 120 l 1   nf 20}
    pcasc   {type pfet_01v8     w 60  l 0.5 nf 10}
    pair    {type nfet_01v8_lvt w 84  l 0.5 nf 12}
    tail    {type nfet_01v8     w 40  l 1   nf 20}
    ncasc   {type nfet_01v8     w 20  l 0.5 nf 10}
    mirror  {type nfet_01v8     w 20  l 1   nf 10}
    load    {w 22 l 22}
}
set buffer_sizes {
    mirror  {type pfet_01v8_lvt w 90  l 2    nf 6}
    casc    {type nfet_01v8_lvt w 84  l 0.5  nf 12}
    pair    {type nfet_01v8_lvt w 90  l 0.35 nf 9}
    tail    {type nfet_01v8     w 88  l 1    nf 44}
    bias    {type pfet_01v8_lvt w 4   l 1    nf 1}
    diode   {type pfet_01v8_lvt w 1.5 l 1    nf 1}
    sink    {type nfet_01v8     w 2   l 1    nf 1}
    zero    {w 5.73 l 4}
    load    {w 20 l 20}
}
set tgate_sizes {
    n {type nfet_01v8_lvt w 6 l 0.15 nf 2}
    p {type pfet_01v8_lvt w 8 l 0.35 nf 2}
}

# ---- the two resonators ----
# units: unit capacitors (3 x 3 um) of each capacitor; plates: its top and bottom plate nets.
# central: the integrating capacitors and their branches share the centre, Cc lies around them.
# tops, bottoms: order of the tracks in the top-plate and bottom-plate channels. Each virtual
# ground lies between branches that switch onto it; bcc lies beside vss, away from both outputs.
# left, right: the buses beside the array, from the array outwards. Every top plate and the nets
# its switches reach leave on the left, every bottom plate and the nets its switches reach on the
# right, so that outside the array the two groups meet only where the second OTA's virtual ground
# crosses the first OTA's output track, over a vss plate.
# rows, cols: active units, ringed by dummies.
# switches: plate net, other end, phase, tgates in parallel.
# blocks: OTAs and buffers under the array, left to right, with their nets; each is mirrored so
# that its virtual-ground input is its leftmost port.
# channel: the metal2 tracks between the array and the blocks, from the array down: virtual grounds
# first, then the buffer outputs, agnd and bias, and the outputs last, each group behind vss.
# pins: the ports that leave on the left edge (supplies, bias, agnd) and on the right edge (signals).
set resonator(resonator_out) {
    units {ck3 143 c34 61 c31 3 c33 4 ck4 137 c43 125 cc 213}
    plates {ck3 {vgc v2} c34 {t34 b34} c31 {t31 b31} c33 {t33 b33} ck4 {vgl l2o} c43 {t43 b43} cc {tcc bcc}}
    central {ck3 c34 c31 c33 ck4 c43}
    tops {c31 c33 c34 ck3 cc ck4 c43}
    bottoms {cc c31 c33 c34 c43 ck3 ck4}
    left {t31 t33 t34 vgc tcc vgl t43 boc bol}
    right {bcc boc agnd b31 b33 b34 b43 v2 l2o i1}
    rows 17
    cols 41
    switches {
        s31_a {t31 vgc p1 1}  s31_b {t31 boc p2 2}  s31_c {b31 i1 p2 1}   s31_d {b31 agnd p1 1}
        s34_a {t34 vgc p1 1}  s34_b {t34 boc p2 2}  s34_c {b34 l2o p2 1}  s34_d {b34 agnd p1 1}
        s33_a {t33 vgc p1 1}  s33_b {t33 boc p2 2}  s33_c {b33 v2 p1 1}   s33_d {b33 agnd p2 1}
        s43_a {t43 vgl p2 1}  s43_b {t43 bol p1 2}  s43_c {b43 v2 p2 1}   s43_d {b43 agnd p1 1}
        scc_a {tcc bol p1 2}  scc_b {tcc vgc p2 2}  scc_c {bcc agnd p1 2} scc_d {bcc boc p2 2}
    }
    blocks {
        xbufc buffer {in vgc out boc vbn vbn vdd vdd vss vss}
        xbufl buffer {in vgl out bol vbn vbn vdd vdd vss vss}
        xotac ota {inp agnd inn vgc out v2 vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss}
        xotal ota {inp agnd inn vgl out l2o vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss}
    }
    channel {vss vgc vgl vss boc bol agnd vbp vcp vcn vbn vss v2 l2o i1 vss vdd}
    pins {left {vdd vss vbn vbp vcn vcp agnd} right {v2 i1}}
}
set resonator(resonator_in) {
    units {ck1 166 c1in 11 c12 107 c13 6 c11 4 ck2 129 c21 77 cc 266}
    plates {ck1 {vgl i1} c1in {t1in b1in} c12 {t12 b12} c13 {t13 b13} c11 {t11 b11} ck2 {vgc c1o}
        c21 {t21 b21} cc {tcc bcc}}
    central {ck1 c1in c12 c13 c11 ck2 c21}
    tops {c1in c13 c11 c12 ck1 cc ck2 c21}
    bottoms {cc c1in c13 c11 c12 c21 ck1 ck2}
    left {t1in t13 t11 t12 vgl tcc vgc t21 bol boc}
    right {bcc boc agnd b1in b13 b11 b12 b21 i1 c1o v2 in}
    rows 19
    cols 41
    switches {
        s1in_a {t1in vgl p2 1} s1in_b {t1in bol p1 2} s1in_c {b1in in p1 1}  s1in_d {b1in agnd p2 1}
        s12_a {t12 vgl p2 1}   s12_b {t12 bol p1 2}   s12_c {b12 c1o p2 1}   s12_d {b12 agnd p1 1}
        s13_a {t13 vgl p2 1}   s13_b {t13 bol p1 2}   s13_c {b13 v2 p2 1}    s13_d {b13 agnd p1 1}
        s11_a {t11 vgl p2 1}   s11_b {t11 bol p1 2}   s11_c {b11 i1 p2 1}    s11_d {b11 agnd p1 1}
        s21_a {t21 vgc p1 1}   s21_b {t21 boc p2 2}   s21_c {b21 i1 p2 1}    s21_d {b21 agnd p1 1}
        scc_a {tcc bol p1 2}   scc_b {tcc vgc p2 2}   scc_c {bcc agnd p1 2}  scc_d {bcc boc p2 2}
    }
    blocks {
        xbufl buffer {in vgl out bol vbn vbn vdd vdd vss vss}
        xbufc buffer {in vgc out boc vbn vbn vdd vdd vss vss}
        xotal ota {inp agnd inn vgl out i1 vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss}
        xotac ota {inp agnd inn vgc out c1o vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss}
    }
    channel {vss vgl vgc vss bol boc agnd vbp vcp vcn vbn vss i1 c1o v2 in vss vdd}
    pins {left {vdd vss vbn vbp vcn vcp agnd} right {in v2 i1}}
}

# ---- drawing procedures ----
source [file join [file dirname [info script]] draw.tcl]


# ---- OTA: folded cascode, one stack of guard-ringed devices ----
# a cell's load capacitor under its device stack, its bottom plate on the vss line; returns x y w l
proc load_cap {sizes bottom} {
    global line reach
    set cw [size $sizes load w]
    set cl [size $sizes load l]
    set cx [expr {[dict get $line vss] - 0.4 + $cw / 2 + 0.93}]
    set cy [expr {$bottom - 2.0 - $cl / 2 - 0.2 - 1.3}]
    place cap_mim_m3_1 [list w $cw l $cl] $cx $cy
    dict lappend reach vss [expr {$cy + $cl / 2}]
    return [list $cx $cy $cw $cl]
}

proc ota_cell {} {
    global ota_sizes line reach
    load ota
    foreach d {source pcasc pair tail ncasc mirror} {
        foreach key {type w l nf} {set $d.$key [size $ota_sizes $d $key]}
        set $d.fw [expr {double([set $d.w]) / [set $d.nf]}]
    }
    set rows {}
    # M4 M5 in two rows, the second with A and B swapped
    foreach swap {0 1} {
        lassign [pair a b vdd [expr {${source.nf} / 2}] vbp vbp $swap] cols gates
        lappend rows [list ${source.type} ${source.fw} ${source.l} $cols $gates vdd 0.8]
    }
    foreach {d s} {d1 a out b} {
        lappend rows [list ${pcasc.type} ${pcasc.fw} ${pcasc.l} [alternate $d $s ${pcasc.nf}] \
            [repeat vcp ${pcasc.nf}] vdd 0.8]
    }
    lassign [pair a b t ${pair.nf} inp inn] cols gates
    lappend rows [list ${pair.type} ${pair.fw} ${pair.l} $cols $gates vss 2.5]
    foreach {d s} {d1 e1 out e2} {
        lappend rows [list ${ncasc.type} ${ncasc.fw} ${ncasc.l} [alternate $d $s ${ncasc.nf}] \
            [repeat vcn ${ncasc.nf}] vss 0.8]
    }
    lassign [pair e1 e2 vss ${mirror.nf} d1 d1] cols gates
    lappend rows [list ${mirror.type} ${mirror.fw} ${mirror.l} $cols $gates vss 0.8]
    lappend rows [list ${tail.type} ${tail.fw} ${tail.l} [alternate vss t ${tail.nf}] \
        [repeat vbn ${tail.nf}] vss 0.8]

    lines $rows {a b d1 out e1 e2 t vbp vcp vcn vbn inp inn}
    set bottom [stack $rows]

    # load capacitor C1 (out to vss) under the stack; its bottom plate meets the vss line
    lassign [load_cap $ota_sizes $bottom] cx cy cw cl
    set ty [expr {$cy + $cl / 2 + 1.3}]
    set ox [dict get $line out]
    dict lappend reach out $ty
    via 3 $ox $ty
    hwire metal4 $ty [expr {$cx - 0.73 - 0.3}] [expr {$ox + 0.2}] 0.6
    vwire metal4 [expr {$cx - 0.73}] [expr {$cy + 2}] [expr {$ty + 0.3}] 0.6

    set ports {inp inn out vbn vbp vcn vcp vdd vss}
    spines 0.5 $ports
    foreach net $ports {pin $net metal3 [dict get $line $net] 0.3}
    save ota
    global ports_of box_of
    foreach net $ports {dict set ports_of ota $net [dict get $line $net]}
    dict set box_of ota [cellbox ota]
}

# ---- transmission gate: nfet beside pfet, a and b leave to the right on metal2, ----
# ---- en, enb and the bodies to the left, for the level above to carry on        ----
proc tgate_cell {} {
    global tgate_sizes line supplies edges tgate_ports
    load tgate
    foreach d {n p} {
        foreach key {type w l nf} {set $d.$key [size $tgate_sizes $d $key]}
        set $d.fw [expr {double([set $d.w]) / [set $d.nf]}]
    }
    lassign [extent ${n.type} ${n.fw} ${n.l} ${n.nf}] nrx nry
    lassign [extent ${p.type} ${p.fw} ${p.l} ${p.nf}] prx pry
    set xp [expr {$nrx + 0.085 + 0.8 + $prx + 0.265}]
    set left [expr {-$nrx - 1.4}]
    set right [expr {$xp + $prx + 0.9}]
    set supplies {vdd vss en enb}
    set edges 1
    set line [dict create vdd $left vss $left en $left enb $left a $right b $right]
    set level [expr {min(${n.fw}, ${p.fw}) / 2 - 0.35}]
    set levels [list a -$level b $level]
    mos ${n.type} ${n.fw} ${n.l} [alternate a b ${n.nf}] [repeat en ${n.nf}] 0 0 vss $levels -0.4
    mos ${p.type} ${p.fw} ${p.l} [alternate a b ${p.nf}] [repeat enb ${p.nf}] $xp 0 vdd $levels 0.4
    set supplies {vdd vss}
    set edges 0

    # the nfet's two gate contacts meet on metal3 near the left edge
    set en [expr {${n.fw} / 2 + [padgap ${n.type}]}]
    set jx [expr {$left + 0.5}]
    foreach s {1 -1} {via 2 $jx [expr {$s * $en}]}
    vwire metal3 $jx [expr {-$en - 0.2}] [expr {$en + 0.2}]

    set enb [expr {${p.fw} / 2 + [padgap ${p.type}]}]
    set tgate_ports [dict create a [list $right -$level] b [list $right $level] \
        en [list $left $en] enb [list $left $enb] vdd [list $left 0.4] vss [list $left -0.4]]
    dict for {net at} $tgate_ports {pin $net metal2 {*}$at}
    save tgate
}

# ---- buffer: cascoded pair with its output fed back, one stack like the OTA ----
proc buffer_cell {} {
    global buffer_sizes line reach
    load buffer
    foreach d {mirror casc pair tail bias diode sink} {
        foreach key {type w l nf} {set $d.$key [size $buffer_sizes $d $key]}
        set $d.fw [expr {double([set $d.w]) / [set $d.nf]}]
    }
    set rows {}
    lassign [pair d1 out vdd ${mirror.nf} d1 d1] cols gates
    lappend rows [list ${mirror.type} ${mirror.fw} ${mirror.l} $cols $gates vdd 0.8]
    # M8 M5 share a diffusion when single-fingered
    if {${bias.nf} == 1} {
        lappend rows [list ${bias.type} ${bias.fw} ${bias.l} {pd vdd vc} {pd pd} vdd 0.8]
    } else {
        lassign [pair pd vc vdd ${bias.nf} pd pd] cols gates
        lappend rows [list ${bias.type} ${bias.fw} ${bias.l} $cols $gates vdd 0.8]
    }
    foreach {d s} {d1 x1 out x2} {
        lappend rows [list ${casc.type} ${casc.fw} ${casc.l} [alternate $d $s ${casc.nf}] \
            [repeat vc ${casc.nf}] vss [expr {$d eq "d1" ? 2.5 : 0.8}]]
    }
    lassign [pair x1 x2 t ${pair.nf} in out] cols gates
    lappend rows [list ${pair.type} ${pair.fw} ${pair.l} $cols $gates vss 0.8]
    # M6 sits in its own well on vc, clear of the vdd well
    lappend rows [list ${diode.type} ${diode.fw} ${diode.l} [alternate t vc ${diode.nf}] \
        [repeat t ${diode.nf}] vc 1.6]
    # M7 in rows of at most 14 fingers
    set rowsof [expr {(${tail.nf} + 13) / 14}]
    for {set k 0} {$k < $rowsof} {incr k} {
        set nf [expr {${tail.nf} / $rowsof + ($k < ${tail.nf} % $rowsof)}]
        lappend rows [list ${tail.type} ${tail.fw} ${tail.l} [alternate vss t $nf] \
            [repeat vbn $nf] vss [expr {$k ? 0.8 : 1.6}]]
    }
    lappend rows [list ${sink.type} ${sink.fw} ${sink.l} [alternate pd vss ${sink.nf}] \
        [repeat vbn ${sink.nf}] vss 0.8]

    lines $rows {d1 x1 x2 t vc pd out in vbn}
    set bottom [stack $rows]

    # C1 (c0t to vss) under the stack, R1 (out to c0t) beside it
    lassign [load_cap $buffer_sizes $bottom] cx cy cw cl
    set rw [size $buffer_sizes zero w]
    set rl [size $buffer_sizes zero l]
    set rx [expr {$cx + $cw / 2 + 1.66 + 0.8 + $rw / 2 + 0.8}]
    set ry [expr {$cy + $cl / 2 - $rl / 2 - 2.5}]
    place res_high_po_[string map {. p} [format %.2f $rw]] [list w $rw l $rl viagl 100] $rx $ry
    set ringx [expr {$rw / 2 + 0.56}]
    set end [expr {$rl / 2 + 1.0}]
    # its guard ring taps vss through C1's bottom plate
    via 1 [expr {$rx - $ringx}] $ry
    via 2 [expr {$rx - $ringx}] $ry
    hwire metal3 $ry [expr {$cx + $cw / 2 + 1.5}] [expr {$rx - $ringx + 0.2}]
    via 1 $rx [expr {$ry - $end}]
    strap out [expr {$ry - $end}] [list $rx]
    set ty [expr {$cy + $cl / 2 + 1.3}]
    stackvia 1 4 $rx [expr {$ry + $end}]
    vwire metal4 $rx [expr {$ry + $end - 0.3}] [expr {$ty + 0.3}] 0.6
    hwire metal4 $ty [expr {$cx - 0.73 - 0.3}] [expr {$rx + 0.3}] 0.6
    vwire metal4 [expr {$cx - 0.73}] [expr {$cy + 2}] [expr {$ty + 0.3}] 0.6

    set ports {in out vbn vdd vss}
    spines 0.5 $ports
    foreach net $ports {pin $net metal3 [dict get $line $net] 0.3}
    save buffer
    global ports_of box_of
    foreach net $ports {dict set ports_of buffer $net [dict get $line $net]}
    dict set box_of buffer [cellbox buffer]
}

# ---- unit placement ----
# Point-symmetric pairs of positions, nearest the centre first (physical distance). Odd counts:
# when their number is odd, the first odd central capacitor takes the centre unit (else it stays a
# dummy); the other odd ones split pairs.
# The central capacitors then take pairs in turn, each time the one furthest behind its share,
# so that each spreads evenly from the centre out; Cc takes the next ring; the rest are dummies.
set pitch_x 4.6
proc placement {row_pitch} {
    global units central array_rows array_cols pitch_x
    set rows [expr {$array_rows + 2}]
    set cols [expr {$array_cols + 2}]
    set map [dict create]
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            dict set map $r,$c dummy
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1} continue
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r == $mr && $c == $mc} {
                set centre $r,$c
            } elseif {$r < $mr || ($r == $mr && $c < $mc)} {
                set d [expr {hypot(($c - ($cols - 1) / 2.0) * $pitch_x, ($r - ($rows - 1) / 2.0) * $row_pitch)}]
                lappend pairs [list [format %012.4f $d] $r,$c $mr,$mc]
            }
        }
    }
    set pairs [lsort -index 0 $pairs]

    set need $units
    set odd {}
    foreach cap [concat $central [dict keys $units]] {
        if {[dict get $units $cap] % 2 && $cap ni $odd} {lappend odd $cap}
    }
    set k 0
    if {$centre ne "" && [llength $odd] % 2} {
        dict set map $centre [lindex $odd 0]
        dict incr need [lindex $odd 0] -1
        set odd [lrange $odd 1 end]
    }
    if {[llength $odd] % 2} {error "capacitor counts do not fit a point-symmetric array"}
    foreach {a b} $odd {
        lassign [lindex $pairs $k] d p q
        dict set map $p $a
        dict set map $q $b
        dict incr need $a -1
        dict incr need $b -1
        incr k
    }
    set total 0
    foreach cap $central {set given($cap) 0; incr total [expr {[dict get $need $cap] / 2}]}
    for {set n 1} {$n <= $total} {incr n} {
        set best ""
        foreach cap $central {
            set share [expr {[dict get $need $cap] / 2}]
            if {$given($cap) >= $share} continue
            set lag [expr {double($share) * $n / $total - $given($cap)}]
            if {$best eq "" || $lag > $most} {set best $cap; set most $lag}
        }
        lassign [lindex $pairs $k] d p q
        dict set map $p $best
        dict set map $q $best
        incr given($best)
        incr k
    }
    foreach cap [dict keys $units] {
        if {$cap in $central} continue
        for {set n 0} {$n < [dict get $need $cap] / 2} {incr n} {
            if {$k >= [llength $pairs]} {error "the array holds too few units"}
            lassign [lindex $pairs $k] d p q
            dict set map $p $cap
            dict set map $q $cap
            incr k
        }
    }
    return $map
}


# ---- channels between unit rows ----
# Rows alternate in facing, so each channel holds either top-plate tracks (T) or bottom-plate
# tracks (B), never both; vss tracks line each channel next to the plates.
proc tracks {kind} {
    global plates tops bottoms
    set nets vss
    if {$kind eq "T"} {
        foreach cap $tops {lappend nets [lindex [dict get $plates $cap] 0]}
    } else {
        foreach cap $bottoms {lappend nets [lindex [dict get $plates $cap] 1]}
    }
    lappend nets vss
}
# Metal3 that is not a bottom plate keeps 1.34 um from any capm, so T channels keep their via
# pads away from both rows; B channels only keep the far ends of their plate stubs away.
proc margin {kind} {expr {$kind eq "T" ? 1.44 : 0.84}}
proc channel_height {kind n} {expr {2 * [margin $kind] + 0.6 * ($n - 1) + ($kind eq "T" && $n > 2 ? 0.6 : 0)}}
# track k of n in a channel above its lower plate edge; in T channels the vss tracks are also
# metal3 lines, so the next tracks keep 0.9 um from them
proc track_y {kind k n} {
    set y [expr {[margin $kind] + 0.6 * $k}]
    if {$kind eq "T" && $n > 2} {set y [expr {$y + 0.3 * ($k > 0) + 0.3 * ($k == $n - 1)}]}
    return $y
}

# ---- top cell of one resonator ----
# Vertical metal3 lines are keyed "side,net": buses beside the array, then the switch
# columns' phase and supply lines further out.
proc resonator_cell {name} {
    global resonator pitch_x tgate_ports ports_of box_of units plates central tops bottoms \
        array_rows array_cols
    set table $resonator($name)
    foreach key {units plates central tops bottoms} {set $key [dict get $table $key]}
    set array_rows [dict get $table rows]
    set array_cols [dict get $table cols]
    set switches [dict get $table switches]
    load $name
    set rows [expr {$array_rows + 2}]
    set cols [expr {$array_cols + 2}]
    set T [tracks T]
    set B [tracks B]
    set map [placement [expr {3.4 + ([channel_height T [llength $T]] + [channel_height B [llength $B]]) / 2}]]

    # the two groups: top plates and virtual grounds; bottom plates, outputs and signal ports
    set group [dict create]
    dict for {cap pl} $plates {
        dict set group [lindex $pl 0] top
        dict set group [lindex $pl 1] bottom
    }
    foreach net [dict get $table pins right] {dict set group $net bottom}

    # rows and channels, from the bottom edge channel at y = 0
    set channels [list [list B 0 vss -1 0]]
    set y [expr {[channel_height B 1] + 1.7}]
    for {set r 0} {$r < $rows} {incr r} {
        set Y($r) $y
        set kind [expr {$r % 2 ? "B" : "T"}]
        set nets [expr {$r == $rows - 1 ? "vss" : [set $kind]}]
        lappend channels [list $kind [expr {$y + 1.7}] $nets $r [expr {$r == $rows - 1 ? -1 : $r + 1}]]
        set y [expr {$y + 3.4 + [channel_height $kind [llength $nets]]}]
    }
    set ytop [expr {$y - 1.7}]
    for {set c 0} {$c < $cols} {incr c} {set X($c) [expr {$c * $pitch_x}]}
    set xa0 [expr {$X(0) - 1.7}]
    set xa1 [expr {$X([expr {$cols - 1}]) + 1.7}]
    set xlv [expr {$xa0 - 1.6}]
    set xrv [expr {$xa1 + 1.6}]

    # buses, and the switches of each side
    foreach side {left right} {set on($side) [dict get $table $side]}
    array set placed {left {} right {}}
    dict for {sw at} $switches {
        lassign $at plate other phase copies
        set side [expr {[dict get $group $plate] eq "top" ? "left" : "right"}]
        foreach net [list $plate $other] {
            if {$net ni $on($side)} {error "$name: $net of $sw is not on the $side"}
        }
        for {set k 0} {$k < $copies} {incr k} {lappend placed($side) [list $plate $other $phase]}
    }
    set lines [dict create]
    foreach side {left right} sign {-1 1} start [list $xlv $xrv] {
        set k 0
        foreach net $on($side) {dict set lines $side,$net [expr {$start + $sign * (1.2 + 0.8 * $k)}]; incr k}
        set edge($side) [expr {$start + $sign * (1.2 + 0.8 * ($k - 1))}]
    }
    set reach [dict create]

    # units, stubs and landings
    foreach ch $channels {
        lassign $ch kind ylo nets lower upper
        set n [llength $nets]
        for {set k 0} {$k < $n} {incr k} {set ty($k) [expr {$ylo + [track_y $kind $k $n]}]}
        foreach row [list $lower $upper] end [list [expr {max($n - 2, 0)}] [expr {min(1, $n - 1)}]] {
            if {$row < 0} continue
            set up [expr {$row == $lower}]
            set dx [expr {$row % 2 ? 0.4 : -0.8}]
            set layer [expr {$kind eq "T" ? "metal4" : "metal3"}]
            set inner [expr {$kind eq "T" ? 1.0 : 1.5}]
            for {set c 0} {$c < $cols} {incr c} {
                set cap [dict get $map $row,$c]
                set net [expr {$cap eq "dummy" ? "vss" : [lindex [dict get $plates $cap] [expr {$kind eq "B"}]]}]
                set k [expr {$net eq "vss" ? ($up ? 0 : $n - 1) : [lsearch $nets $net]}]
                set x [expr {$X($c) + $dx}]
                set y0 [expr {$up ? $Y($row) + $inner : $Y($row) - $inner}]
                set y1 [expr {$up ? $ty($end) + 0.3 : $ty($end) - 0.3}]
                vwire $layer $x $y0 $y1
                if {$kind eq "T"} {stackvia 2 4 $x $ty($k)} else {via 2 $x $ty($k)}
            }
        }
        # top-plate tracks run to the left buses, bottom-plate tracks to the right ones, each
        # from the far edge of the array
        for {set k 0} {$k < $n} {incr k} {
            set net [lindex $nets $k]
            if {$net eq "vss"} {
                hwire metal2 $ty($k) [expr {$xlv - 0.3}] [expr {$xrv + 0.3}] 0.3
                if {$kind eq "T"} {hwire metal3 $ty($k) $xlv $xrv}
                foreach sx [list $xlv $xrv] {via 2 $sx $ty($k)}
                dict lappend reach strap $ty($k)
            } elseif {$kind eq "T"} {
                set bx [dict get $lines left,$net]
                hwire metal2 $ty($k) [expr {$bx - 0.2}] $xa1 0.3
                via 2 $bx $ty($k)
                dict lappend reach left,$net $ty($k)
            } else {
                set bx [dict get $lines right,$net]
                hwire metal2 $ty($k) $xa0 [expr {$bx + 0.2}] 0.3
                via 2 $bx $ty($k)
                dict lappend reach right,$net $ty($k)
            }
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            getcell unit child 0 0 parent [um $X($c)] [um $Y($r)]
        }
    }

    # a vss grid on metal4 around every top plate: narrow lines between the columns, and lines
    # along both edges of each bottom-plate channel, 0.4 um from the top plates; the column lines
    # drop to the vss tracks of the top-plate channels. Wider metal4 (a plate over each bottom-plate
    # channel, lines of 0.8 um) shielded no better and loaded the virtual grounds and outputs
    # enough to slow their settling at ss_cold.
    foreach ch $channels {
        lassign $ch kind ylo nets
        set n [llength $nets]
        if {$kind eq "B"} {
            set yhi [expr {$ylo + [channel_height B $n]}]
            hwire metal4 [expr {$ylo + 0.3}] $xa0 $xa1
            hwire metal4 [expr {$yhi - 0.3}] $xa0 $xa1
        }
        if {$kind eq "T" && $n > 1} {
            for {set c 0} {$c < $cols - 1} {incr c} {
                foreach k [list 0 [expr {$n - 1}]] {
                    stackvia 2 4 [expr {$X($c) + $pitch_x / 2}] [expr {$ylo + [track_y T $k $n]}]
                }
            }
        }
    }
    for {set c 0} {$c < $cols - 1} {incr c} {
        vwire metal4 [expr {$X($c) + $pitch_x / 2}] 0 $ytop 0.3
    }

    # switch columns beyond the buses, one tgate a unit row; en, enb and the bodies run to
    # their lines on the far side, away from the virtual grounds
    lassign [dict get $tgate_ports a] tright
    lassign [dict get $tgate_ports en] tleft
    foreach side {left right} sign {-1 1} {
        set cx [expr {$edge($side) + $sign * (1.0 + $tright)}]
        set k 0
        foreach net {p1 p1b p2 p2b vdd vss} {
            dict set lines $side,$net [expr {$cx + $sign * (-$tleft + 0.9 + 0.8 * $k)}]
            incr k
        }
        set outside($side) [expr {[dict get $lines $side,vss] + $sign * 0.5}]
        if {[llength $placed($side)] > $rows} {error "$name: more switches than unit rows on the $side"}
        set r 0
        foreach sw $placed($side) {
            lassign $sw plate other phase
            set y $Y($r)
            if {$sign < 0} {
                getcell tgate child 0 0 parent [um $cx] [um $y]
            } else {
                getcell tgate child 0 0 parent [um $cx] [um $y] h
            }
            foreach port {a b en enb vdd vss} net [list $plate $other $phase ${phase}b vdd vss] {
                lassign [dict get $tgate_ports $port] px py
                set lx [dict get $lines $side,$net]
                set end [expr {$lx + ($lx > $cx - $sign * $px ? 0.2 : -0.2)}]
                hwire metal2 [expr {$y + $py}] [expr {$cx - $sign * $px}] $end
                via 2 $lx [expr {$y + $py}]
                dict lappend reach $side,$net [expr {$y + $py}]
            }
            incr r
        }
    }

    # phase lines meet over the top of the array; their pins on the left edge
    set k 0
    foreach net {p1 p1b p2 p2b} {
        set by [expr {$ytop + 1.5 + 0.8 * $k}]
        hwire metal2 $by [expr {$outside(left) - 0.2}] [expr {[dict get $lines right,$net] + 0.2}]
        foreach side {left right} {
            via 2 [dict get $lines $side,$net] $by
            dict lappend reach $side,$net $by
        }
        pin $net metal2 $outside(left) $by
        incr k
    }

    # blocks under the array, joined through a channel of metal2 tracks
    set channel [dict get $table channel]
    set k 0
    foreach net $channel {lappend cy($net) [expr {-1.5 - 0.8 * $k}]; incr k}
    set btop [expr {-1.5 - 0.8 * [llength $channel] - 0.7}]
    set x [expr {$xlv + 1.5}]
    set drops {}
    foreach {inst cell nets} [dict get $table blocks] {
        lassign [dict get $box_of $cell] x1 y1 x2 y2
        set ox [expr {$x + $x2}]
        set oy [expr {$btop - $y2}]
        getcell $cell child 0 0 parent [um $ox] [um $oy] h
        dict for {port net} $nets {
            set px [expr {$ox - [dict get $ports_of $cell $port]}]
            lappend drops [list $net $px [lindex $cy($net) end]]
            lappend join($net) $px
        }
        set x [expr {$ox - $x1 + 3.0}]
    }
    if {$x - 3.0 > $xrv - 1.0} {error "$name: the blocks are wider than the array"}

    # buses and lines down to the channel
    dict for {key lx} $lines {
        set net [lindex [split $key ,] 1]
        if {$net ni $channel} continue
        set at [lindex $cy($net) 0]
        via 2 $lx $at
        dict lappend reach $key $at
        lappend join($net) $lx
    }
    foreach sx [list $xlv $xrv] {
        foreach at $cy(vss) {via 2 $sx $at; dict lappend reach strap $at}
        lappend join(vss) $sx
    }
    foreach side {left right} {
        foreach net [dict get $table pins $side] {lappend join($net) $outside($side)}
    }
    foreach net [lsort -unique $channel] {
        set span($net) [list [expr {[tcl::mathfunc::min {*}$join($net)] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$join($net)] + 0.2}]]
        foreach at $cy($net) {hwire metal2 $at {*}$span($net)}
    }

    # each block port up to its track. Where a virtual ground must cross an output track, it
    # climbs to metal4 over a metal3 vss plate that shields the crossing; the track above the
    # crossed one must be vss, which holds the plate.
    foreach d $drops {
        lassign $d net px at
        set y0 [expr {$btop - 0.5}]
        set crossed {}
        foreach other [lsort -unique $channel] {
            if {![dict exists $group $net] || ![dict exists $group $other]} continue
            if {[dict get $group $net] eq [dict get $group $other]} continue
            lassign $span($other) s1 s2
            if {$px < $s1 || $px > $s2} continue
            foreach yt $cy($other) {if {$yt > $y0 && $yt < $at} {lappend crossed $yt}}
        }
        foreach yt [lsort -real $crossed] {
            if {![llength [lmap v $cy(vss) {if {abs($v - $yt - 0.8) < 1e-6} {set v} continue}]]} {
                error "$name: $net crosses the track at $yt with no vss above it"
            }
            set lo [expr {$yt - 1.1}]
            set hi [expr {$yt + 1.7}]
            vwire metal3 $px $y0 [expr {$lo + 0.2}]
            stackvia 3 4 $px $lo
            vwire metal4 $px [expr {$lo - 0.3}] [expr {$hi + 0.3}]
            stackvia 3 4 $px $hi
            rect metal3 [expr {$px - 1.0}] [expr {$yt - 0.5}] [expr {$px + 0.3}] [expr {$yt + 1.1}]
            via 2 [expr {$px - 0.5}] [expr {$yt + 0.8}]
            set y0 [expr {$hi - 0.2}]
        }
        vwire metal3 $px $y0 [expr {$at + 0.2}]
        via 2 $px $at
    }

    # vertical metal3
    dict for {key ys} $reach {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$key eq "strap"} {
            foreach sx [list $xlv $xrv] {vwire metal3 $sx $y1 $y2 0.6}
        } else {
            vwire metal3 [dict get $lines $key] $y1 $y2
        }
    }

    # ports on the edges, on the lowest track of their net
    foreach side {left right} {
        foreach net [dict get $table pins $side] {
            pin $net metal2 $outside($side) [lindex $cy($net) end]
        }
    }

    # inner nets keep their names without a schematic match, so that benches can set or probe
    # them and the couplings between the groups can be listed by net
    dict for {key lx} $lines {
        lassign [split $key ,] side net
        if {$net in {p1 p1b p2 p2b vdd vss agnd} || $net in [dict get $table pins $side]} continue
        set ly [tcl::mathfunc::max {*}[dict get $reach $key]]
        box values [um [expr {$lx - 0.2}]] [um [expr {$ly - 0.2}]] [um [expr {$lx + 0.2}]] [um [expr {$ly + 0.2}]]
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    save $name
}

# ---- build ----
snap internal
tgate_cell
ota_cell
buffer_cell
unit_cell unit
# One resonator a run (CELL): a second `gds write` in the same session loses the rpm layer (86/20)
# of the buffer's res_high_po, which LVS then reads as res_generic_po.
set cell $::env(CELL)
if {![info exists resonator($cell)]} {error "no resonator $cell"}
resonator_cell $cell
load $cell
gds write $cell.gds
quit -noprompt
