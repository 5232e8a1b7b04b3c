# ==============================================================================
# core.tcl    drawn core, gm_composite and cmfb_detector
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# ------------------------------------------------------------------------------
# Device sizes, total W and L in um and fingers, as in the schematics
# ------------------------------------------------------------------------------
# Each row stands for the copies named beside it.

set size(M1)   {1    1     1}    ;# pairs M1 to M4 and the end dummies
set size(M13)  {4    0.5   1}    ;# cascodes M13 to M16
set size(M17)  {0.5  0.13  1}    ;# drain clamps M17 to M20
set size(M21)  {1    0.13  1}    ;# cascode gate switches
set size(M22)  {0.5  0.13  1}
set size(M5)   {8   2     4}    ;# tail
set size(M6)   {2    0.13  1}    ;# tail steering M6 and M7
set size(M8)   {6    0.13  2}    ;# load switch
set size(M24)  {2    0.13  1}    ;# load gate pass switches M24 and M26
set size(M25)  {0.5  0.13  1}    ;# load gate pull-ups M25 and M27
set size(M9)   {14   2     2}    ;# fixed loads M9 and M11
set size(M10)  {2    2     1}    ;# controlled loads M10 and M12
set size(C1)   {3.1  3.1}        ;# phase advance C1 to C4
set size(DM1)  {2    1     1}    ;# detector pair
set size(DM3)  {2    2     1}    ;# detector tail

foreach {copy of} {M2 M1 M3 M1 M4 M1 MD M1 M14 M13 M15 M13 M16 M13
                   M18 M17 M19 M17 M20 M17 M7 M6 M26 M24 M27 M25
                   M11 M9 M12 M10 DM2 DM1} {
    set size($copy) $size($of)
}

# ------------------------------------------------------------------------------
# Grid and drawing helpers
# ------------------------------------------------------------------------------

set pitch       0.6     ;# metal3 track pitch
set track_width 0.3
set signal_width 0.2     ;# inputs and outputs
set out_dir     build/layout

proc snap {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
               [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
    if {$layer eq "metal4"} {
        lappend ::metal4_boxes [list [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
                                     [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]]
    }
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - 0.1}] [expr {$y - $h}] [expr {max($x1,$x2) + 0.1}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - 0.15}] [expr {$x + $h}] [expr {max($y1,$y2) + 0.15}]
}

# One cut between metal n and n+1, with end caps along y
proc via {n x y} {
    set upper [expr {$n + 1}]
    set half [expr {$n == 1 ? 0.11 : 0.1}]
    rect metal$n [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    rect metal$upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# An isolated metal inside a stack is drawn 0.2 x 0.72, to reach the
# 0.144 um2 minimum area without widening it.
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect metal$n [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    }
}

# vertical metal4 line between two points, with a stack at each end
proc drop {x y1 from1 y2 from2} {
    stack $x $y1 $from1 4
    stack $x $y2 $from2 4
    vwire metal4 $x $y1 $y2
}

# vertical metal5 line between two points, over the metal4 lines it crosses
proc drop5 {x y1 from1 y2 from2} {
    stack $x $y1 $from1 5
    stack $x $y2 $from2 5
    vwire metal5 $x $y1 $y2
}

# whether a metal4 line at x from y1 to y2, stacks included, keeps its
# spacing to every metal4 shape drawn so far
set metal4_boxes [list]

proc metal4_free {x y1 y2} {
    set lo [expr {min($y1,$y2) - 0.36}]
    set hi [expr {max($y1,$y2) + 0.36}]
    foreach shape $::metal4_boxes {
        lassign $shape bx1 by1 bx2 by2
        if {$by2 + 0.25 <= $lo || $by1 - 0.25 >= $hi} continue
        if {$bx2 + 0.25 <= $x - 0.1 || $bx1 - 0.25 >= $x + 0.1} continue
        return 0
    }
    return 1
}

proc net_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
# A device is placed with its gate contact row at y (gate) and its centre at x.
# pin(NAME,T) holds the centre of terminal T (D0 S1 D2 ... and G) in the cell.

array set child_cache {}

proc child_info {def} {
    global child_cache edit_cell
    if {[info exists child_cache($def)]} { return $child_cache($def) }
    load $def
    select top cell
    set result [list bbox [box values]]
    foreach name {D S G D0 S1 G0 G1} {
        if {![catch {findlabel $name}]} {
            set b [box values]
            lappend result $name [lrange $b 0 1]
        }
    }
    load $edit_cell
    set child_cache($def) $result
    return $result
}

proc device {name type key x y {gate_side bottom}} {
    global size pin
    lassign $size($key) total length fingers
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w [expr {$total / double($fingers)}] l $length nf $fingers]]
    # Narrow fingers put the generator's gate via too near the drain pad, so
    # their gates leave on metal1.
    if {$total / double($fingers) < 1} {
        dict set params viagate 0
    }
    if {$gate_side eq "top"} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    set def [instance list celldef $name]
    set child [child_info $def]
    lassign [dict get $child bbox] llx lly
    if {$fingers == 1} {
        set gate [dict get $child G]
        set sd   [list D [dict get $child D] S [dict get $child S]]
    } else {
        set gate [dict get $child G0]
        lassign [dict get $child D0] d0x d0y
        lassign [dict get $child S1] s1x s1y
        set sd [list]
        set step [expr {$s1x - $d0x}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set t [expr {$k % 2 ? "S" : "D"}]
            lappend sd $t$k [list [expr {$d0x + $k * $step}] $d0y]
        }
    }
    # origin of the child in the cell
    set ox $x
    set oy [expr {$y - [lindex $gate 1]}]
    select cell $name
    move to [snap [expr {$ox + $llx}]] [snap [expr {$oy + $lly}]]
    select clear
    set pin($name,terms) [list]
    foreach {t xy} $sd {
        set pin($name,$t) [list [expr {$ox + [lindex $xy 0]}] [expr {$oy + [lindex $xy 1]}]]
        lappend pin($name,terms) $t [string index $t 0]
    }
    set pin($name,G) [list [expr {$ox + [lindex $gate 0]}] $y]
    set pin($name,m1gate) [expr {$total / double($fingers) < 1}]
    set pin($name,side) [expr {$gate_side eq "top" ? 1 : -1}]
    if {$fingers > 1} {
        # metal2 bar over the gate contacts of all fingers, and metal1 between
        # them, where close fingers leave a notch
        lassign [dict get $child G1] g1x
        set step [expr {$g1x - [lindex $gate 0]}]
        set a [expr {$gate_side eq "top" ? 1 : -1}]
        set g0 [expr {$ox + [lindex $gate 0]}]
        set g1 [expr {$g0 + ($fingers - 1) * $step}]
        if {$total / double($fingers) >= 1} {
            hwire metal2 [expr {$y + $a * 0.16}] $g0 $g1
        }
        rect metal1 [expr {$g0 - 0.15}] [expr {$y - 0.105}] [expr {$g1 + 0.15}] [expr {$y + 0.105}]
    }
}

proc px {name t} { global pin; return [lindex $pin($name,$t) 0] }
proc py {name t} { global pin; return [lindex $pin($name,$t) 1] }

# terminals of one role (D or S), every finger
proc terms {name role} {
    set result [list]
    foreach {t r} $::pin($name,terms) { if {$r eq $role} { lappend result $t } }
    return $result
}

proc xs {name role} {
    set result [list]
    foreach t [terms $name $role] { lappend result [px $name $t] }
    return $result
}

# terminal x of a device centred at x, before it is drawn: role D, S or G
proc term_xs {key x role} {
    lassign $::size($key) total length fingers
    set step [expr {$length + 0.38}]
    if {$role eq "G"} { return [list [expr {$x + (0.5 - $fingers / 2.0) * $step}]] }
    set result [list]
    for {set k [expr {$role eq "D" ? 0 : 1}]} {$k <= $fingers} {incr k 2} {
        lappend result [expr {$x + ($k - $fingers / 2.0) * $step}]
    }
    return $result
}

# gate jog that clears the last source or drain of a short device
proc end_jog {name} {
    set last [lindex $::pin($name,terms) end-1]
    return [expr {[px $name $last] - [px $name G] + 0.5}]
}

# metal2 pad of a source or drain, lengthened away from the gate to reach
# the minimum area
proc sd_pad {name t} {
    set x [px $name $t]
    set y [py $name $t]
    set a [expr {-$::pin($name,side)}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $a * 0.22}] [expr {$x + 0.1}] [expr {$y + $a * 0.5}]
}

# source or drain to a metal3 track: stack on the pad, metal4 line
proc sd_to {name t y_track} {
    sd_pad $name $t
    drop [px $name $t] [py $name $t] 2 $y_track 3
}

proc sd_to5 {name t y_track} {
    sd_pad $name $t
    drop5 [px $name $t] [py $name $t] 2 $y_track 3
}

proc connect {name role y_track} {
    foreach t [terms $name $role] { sd_to $name $t $y_track }
}

proc connect_rail {name role y_rail} {
    foreach t [terms $name $role] {
        sd_pad $name $t
        drop [px $name $t] [py $name $t] 2 $y_rail 1
    }
}

# gate to a metal3 track; a jog just outside the gate pad row moves the
# stack clear of the source and drain lines of a short device
proc gate_to {name y_track {jog 0}} {
    set x [px $name G]
    set y [py $name G]
    set a $::pin($name,side)
    set layer [expr {$::pin($name,m1gate) ? 1 : 2}]
    if {$jog != 0} {
        set y [expr {$y + $a * 0.16}]
        hwire metal$layer $y $x [expr {$x + $jog}]
        set x [expr {$x + $jog}]
    } else {
        rect metal$layer [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $a * 0.6}]
    }
    drop $x $y $layer $y_track 3
}

# the first point of lo..hi at least 0.5 from every x in taken
proc clear_x {lo hi taken} {
    for {set x $lo} {$x <= $hi} {set x [expr {$x + 0.05}]} {
        set gap 1e9
        foreach t $taken { set gap [expr {min($gap, abs($x - $t))}] }
        if {$gap >= 0.5} { return [snap $x] }
    }
    error "no clear place between $lo and $hi"
}

proc track {y x1 x2} {
    global track_width
    hwire metal3 $y $x1 $x2 $track_width
}

# a bus that ends exactly at the cell edges, so abutted copies join
proc bus {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# a short switch from x on, with room for its gate jog; returns the next x
proc place_switch {name type key x y side} {
    lassign $::size($key) total length fingers
    set half [expr {$fingers * ($length + 0.38) / 2.0}]
    set centre [expr {$x + $half + 0.34}]
    device $name $type $key $centre $y $side
    return [expr {$centre + $half + 0.6 + 0.6}]
}

# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------

proc draw_unit {} {
    global size pitch pin unit_width unit_height unit_bbox bus_y signal_width

    global edit_cell
    set edit_cell gm_unit
    cellname create gm_unit
    load gm_unit
    units microns

    # finger widths that set the rows
    foreach key {M1 M13 M17 M5 M6 M8 M9 M10 M21 M24 M25} {
        lassign $size($key) total length fingers
        set finger($key) [expr {$total / double($fingers)}]
    }
    set w_tail  [expr {max($finger(M5), $finger(M6))}]
    set w_in    $finger(M1)
    set w_cas   $finger(M13)
    set w_load   [expr {max($finger(M9), $finger(M10))}]
    set w_switch [expr {max($finger(M8), $finger(M21), $finger(M25))}]

    # row heights, bottom to top
    set y_vss       0.4
    set y_tail_gate [expr {1.3 + $w_tail + 0.6}]
    # Two empty tracks part each signal pair; the bridge between its buses
    # counts twice in the differential load.
    set lower_names {vss tail vbn sel_l selb_l tailm taild - inn - - inp}
    set y0          [expr {$y_tail_gate + 1.0}]
    foreach net $lower_names {
        set lower($net) $y0
        set y0 [expr {$y0 + $pitch}]
    }
    set y_in_gate   [expr {$y0 + 0.8}]
    set y_cas_gate  [expr {$y_in_gate + 0.55 + $w_in + $w_cas + 1.6}]
    set upper_names {vss vdd vbp vcmfb vcas cg selb sel lgc lgf - outn - - outp}
    set y_clamp_gate [expr {$y_cas_gate + 1.2 + $finger(M17)}]
    set y_ntap      [expr {$y_clamp_gate + 0.9}]
    set y0          [expr {$y_ntap + 0.9}]
    foreach net $upper_names {
        set upper($net) $y0
        set y0 [expr {$y0 + $pitch}]
    }
    set y_load_gate [expr {$y0 + 0.8}]
    set y_src       [expr {$y_load_gate + 0.55 + $w_load + 0.9}]
    set y_sel_top   [expr {$y_src + $pitch}]
    set y_selb_top  [expr {$y_sel_top + $pitch}]
    set y_switch_gate [expr {$y_selb_top + 1.0}]
    set y_vdd       [expr {$y_switch_gate + 0.55 + $w_switch + 0.9}]
    set top_names   {vss sel1 sel1b sel2 sel2b sel4 sel4b}
    set y0          [expr {$y_vdd + 1.0}]
    foreach net $top_names {
        set top($net) $y0
        set y0 [expr {$y0 + $pitch}]
    }
    set unit_height [expr {$y0 + 0.1}]

    # left zone: select stubs, vss and vdd straps
    set x_sel  0.45
    set x_selb 0.95
    set x_vss  1.45
    set x_vdd  1.95

    # The drain columns join one pair drain, one cascode source and one
    # clamp drain each, so these three stay single fingers.
    foreach key {M1 M13 M17} {
        if {[lindex $size($key) 2] != 1} { error "$key must have one finger" }
    }
    foreach key {M9 M10} {
        if {[lindex $size($key) 1] < 0.44} { error "$key is too short for its gate line" }
    }

    # input row: end dummies and the interleaved pairs
    # A short cascode leaves no room for its gate line between drain and
    # source, so that line jogs out past the drain, and the pairs spread.
    set half_cas [expr {([lindex $size(M13) 1] + 0.38) / 2.0}]
    set cas_jog [expr {$half_cas < 0.41 ? -($half_cas + 0.45) : 0}]
    set in_pitch [expr {max([lindex $size(M1) 1] + 1.7, 2 * $half_cas - $cas_jog + 1.5)}]
    set x0 3.0
    set k 0
    foreach name {XD1 XM1 XM3 XM4 XM2 XD2} key {MD M1 M3 M4 M2 MD} {
        device $name sg13_lv_nmos $key [expr {$x0 + $k * $in_pitch}] $y_in_gate bottom
        incr k
    }

    # cascode row, each source over its pair drain
    foreach name {XM13 XM15 XM16 XM14} below {XM1 XM3 XM4 XM2} key {M13 M15 M16 M14} {
        set half [expr {([lindex $size($key) 1] + 0.38) / 2.0}]
        device $name sg13_lv_nmos $key [expr {[px $below D] - $half}] $y_cas_gate top
    }
    set x [expr {[px XM14 S] + 1.2}]
    foreach name {XM22 XM24 XM26} key {M22 M24 M26} {
        set x [place_switch $name sg13_lv_nmos $key $x $y_cas_gate top]
    }
    set x_switch_end $x

    # tail row, packed from the left
    # Every line that rises from this row into the lower channel keeps clear
    # of the dummies' lines, which cross the whole channel, and the switch
    # drains, which reach the tailm and taild tracks, keep clear of the pair
    # sources that end there.
    set pair_sources [list]
    foreach name {XM1 XM3 XM4 XM2} { lappend pair_sources [px $name S] }
    set dummy_lines [list]
    foreach name {XD1 XD2} { foreach t {D G S} { lappend dummy_lines [px $name $t] } }
    set x [expr {[px XD1 S] + 0.55}]
    foreach name {XM6 XM5 XM7} key {M6 M5 M7} {
        lassign $size($key) total length fingers
        set step [expr {$length + 0.38}]
        set half [expr {$fingers * $step / 2.0 + 0.34}]
        set lines [list]
        set long [list]
        for {set k 0} {$k <= $fingers} {incr k} {
            set offset [expr {$k * $step - $fingers * $step / 2.0}]
            if {$key ne "M5" || $k % 2} { lappend lines $offset }
            if {$key ne "M5" && $k % 2 == 0} { lappend long $offset }
        }
        set g0 [expr {(0.5 - $fingers / 2.0) * $step}]
        if {$key eq "M5"} {
            set gate_jog($name) [expr {$fingers > 1 ? $step : 0}]
            set right $half
        } else {
            set gate_jog($name) [expr {$fingers * $step / 2.0 + 0.5 - $g0}]
            set right [expr {$fingers * $step / 2.0 + 0.6}]
        }
        lappend lines [expr {$g0 + $gate_jog($name)}]
        set centre [expr {$x + $half}]
        while 1 {
            set clear 1
            foreach offset $long { foreach line $pair_sources {
                if {abs($centre + $offset - $line) < 0.45} { set clear 0 }
            } }
            foreach offset $lines { foreach line $dummy_lines {
                if {abs($centre + $offset - $line) < 0.45} { set clear 0 }
            } }
            if {$clear} break
            set centre [expr {$centre + 0.05}]
        }
        device $name sg13_lv_nmos $key [snap $centre] $y_tail_gate top
        set x [expr {$centre + $right + 0.6}]
    }
    set tail_end $x

    # clamps just over the cascodes, each drain on its column
    # The clamps sit in their own small well so the drain columns stay short.
    foreach name {XM17 XM19 XM20 XM18} column {XM1 XM3 XM4 XM2} key {M17 M19 M20 M18} {
        set half [expr {([lindex $size($key) 1] + 0.38) / 2.0}]
        device $name sg13_lv_pmos $key [expr {[px $column D] + $half}] $y_clamp_gate top
    }
    set x_well [expr {[px XM17 D] - 0.6}]
    set x_well_end [expr {[px XM18 S] + 1.2}]
    rect nwell $x_well [expr {$y_cas_gate + 0.4}] $x_well_end [expr {$y_ntap + 0.45}]
    rect nsd [expr {$x_well + 0.3}] [expr {$y_ntap - 0.15}] [expr {$x_well_end - 0.3}] [expr {$y_ntap + 0.15}]
    rect nsc [expr {$x_well + 0.4}] [expr {$y_ntap - 0.08}] [expr {$x_well_end - 0.4}] [expr {$y_ntap + 0.08}]
    rect metal1 [expr {$x_well + 0.3}] [expr {$y_ntap - 0.15}] [expr {$x_well_end - 0.3}] [expr {$y_ntap + 0.15}]

    # tail row wiring
    connect XM5 S $lower(tail)
    connect_rail XM5 D $y_vss
    gate_to XM5 $lower(vbn) $gate_jog(XM5)
    connect XM6 D $lower(tailm)
    connect XM6 S $lower(tail)
    gate_to XM6 $lower(sel_l) $gate_jog(XM6)
    connect XM7 D $lower(taild)
    connect XM7 S $lower(tail)
    gate_to XM7 $lower(selb_l) $gate_jog(XM7)
    set tail_x [concat [xs XM5 S] [xs XM6 S] [xs XM7 S]]
    track $lower(tail) [tcl::mathfunc::min {*}$tail_x] [tcl::mathfunc::max {*}$tail_x]
    track $lower(sel_l)  $x_sel [expr {[px XM6 G] + $gate_jog(XM6)}]
    track $lower(selb_l) $x_selb [expr {[px XM7 G] + $gate_jog(XM7)}]

    # input row wiring
    foreach name {XD1 XD2} {
        sd_to $name D $lower(vss)
        sd_to $name S $lower(vss)
        gate_to $name $lower(vss)
    }
    sd_to XM1 S $lower(tailm)
    sd_to XM2 S $lower(tailm)
    sd_to XM3 S $lower(taild)
    sd_to XM4 S $lower(taild)
    gate_to XM1 $lower(inp)
    gate_to XM3 $lower(inp)
    gate_to XM4 $lower(inn)
    gate_to XM2 $lower(inn)
    set tailm_x [concat [xs XM6 D] [px XM1 S] [px XM2 S]]
    set taild_x [concat [xs XM7 D] [px XM3 S] [px XM4 S]]
    track $lower(tailm) [tcl::mathfunc::min {*}$tailm_x] [tcl::mathfunc::max {*}$tailm_x]
    track $lower(taild) [tcl::mathfunc::min {*}$taild_x] [tcl::mathfunc::max {*}$taild_x]

    # drain columns: pair drain, cascode source, clamp drain
    foreach pair {XM1 XM3 XM4 XM2} cascode {XM13 XM15 XM16 XM14} clamp {XM17 XM19 XM20 XM18} {
        set x [px $pair D]
        foreach {name t} [list $pair D $cascode S $clamp D] { sd_pad $name $t }
        stack $x [py $pair D] 2 4
        stack $x [py $cascode S] 2 4
        stack $x [py $clamp D] 2 4
        vwire metal4 $x [py $pair D] [py $clamp D]
    }

    # cascode row wiring
    sd_to XM13 D $upper(outn)
    sd_to XM14 D $upper(outp)
    sd_to XM15 D $upper(vdd)
    sd_to XM16 D $upper(vdd)
    gate_to XM13 $upper(cg) $cas_jog
    gate_to XM14 $upper(cg) $cas_jog
    gate_to XM15 $upper(vcas) $cas_jog
    gate_to XM16 $upper(vcas) $cas_jog
    foreach name {XM22 XM24 XM26} drain {cg lgf lgc} source {vss vbp vcmfb} gate {selb sel sel} {
        connect $name D $upper($drain)
        connect $name S $upper($source)
        gate_to $name $upper($gate) [end_jog $name]
    }

    # clamp wiring, the well tap on the first clamp's source
    foreach clamp {XM17 XM18} { gate_to $clamp $upper(sel) [end_jog $clamp] }
    foreach clamp {XM19 XM20} { gate_to $clamp $upper(selb) [end_jog $clamp] }
    foreach clamp {XM17 XM18 XM19 XM20} { sd_to $clamp S $upper(vdd) }
    stack [px XM17 S] $y_ntap 1 4

    # phase-advance capacitors over the tail row
    # Bottom plates reach their drain columns on metal5 straps that never
    # cross. The top plates of each input pair share one TopMetal1 bar, which
    # lands between the two capacitors on a metal4 line up to the input bus;
    # that line is placed first, clear of the lines of the rows it passes.
    set taken [list]
    foreach name {XD1 XD2} { foreach t {D G S} { lappend taken [px $name $t] } }
    foreach name {XM1 XM2 XM3 XM4} { foreach t {G S} { lappend taken [px $name $t] } }
    foreach name {XM5 XM6 XM7} {
        lappend taken {*}[xs $name D] {*}[xs $name S] [px $name G] [expr {[px $name G] + $gate_jog($name)}]
    }

    lassign $size(C1) cap_w cap_l
    set cap_half [expr {max($cap_w, $cap_l) / 2.0 + 0.6}]
    set y_cap [expr {$cap_half + 0.1}]
    set x_cap [expr {[px XM1 D] - 1.8}]
    set strap_y [expr {$y_cap + $cap_half + 0.45}]
    foreach name {XC2 XC4 XC3 XC1} column {XM1 XM3 XM4 XM2} landing {inn {} inp {}} {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l]]
        select cell $name
        lassign [box values] llx lly urx ury
        move to [snap [expr {$x_cap - ($urx - $llx) / 2.0}]] [snap [expr {$y_cap - ($ury - $lly) / 2.0}]]
        select clear
        set x_col [px $column D]
        set y_col [py $column D]
        via 4 $x_col $y_col
        if {$name eq "XC2"} {
            vwire metal5 $x_col $y_cap $y_col 0.3
        } else {
            set x_start [expr {$x_cap - $cap_half + 0.3}]
            vwire metal5 $x_start $y_cap $strap_y 0.3
            hwire metal5 $strap_y $x_col $x_start 0.3
            vwire metal5 $x_col $strap_y $y_col 0.3
            set strap_y [expr {$strap_y + 2 * $pitch}]
        }
        set x_centre($name) $x_cap
        if {$landing ne ""} {
            set lo [expr {$x_cap + $cap_half + 0.55}]
            set x [clear_x $lo [expr {$lo + 5.0}] $taken]
            rect via5 [expr {$x - 0.31}] [expr {$y_cap - 0.31}] [expr {$x + 0.31}] [expr {$y_cap + 0.31}]
            via 4 $x $y_cap
            stack $x $lower($landing) 3 4
            vwire metal4 $x $y_cap $lower($landing)
            set x_cap [expr {$x + 0.55 + $cap_half}]
        } else {
            set x_cap [expr {$x_cap + 2 * $cap_half + 0.6}]
        }
    }
    foreach {left right} {XC2 XC4 XC3 XC1} {
        rect metal6 $x_centre($left) [expr {$y_cap - 0.82}] $x_centre($right) [expr {$y_cap + 0.82}]
    }

    # load row, packed from the left
    # Its drain and gate lines drop into the upper channel, so each load
    # slides right until they clear the lines that rise there from below.
    set x 2.5
    foreach name {XM10 XM9 XM11 XM12} key {M10 M9 M11 M12} output {outp outp outn outn} gate {lgc lgf lgf lgc} {
        lassign $size($key) total length fingers
        set half [expr {$fingers * ($length + 0.38) / 2.0 + 0.34}]
        set centre [expr {$x + $half}]
        while 1 {
            set clear [metal4_free [term_xs $key $centre G] $upper($gate) $y_load_gate]
            foreach line [term_xs $key $centre D] {
                if {![metal4_free $line $upper($output) $y_load_gate]} { set clear 0 }
            }
            if {$clear} break
            set centre [snap [expr {$centre + 0.05}]]
        }
        device $name sg13_lv_pmos $key $centre $y_load_gate bottom
        if {abs([px $name G] - [term_xs $key $centre G]) > 0.01} { error "$name gate is not where expected" }
        connect $name S $y_src
        connect $name D $upper($output)
        gate_to $name $upper($gate)
        set x [expr {$centre + $half + 0.6}]
    }
    set load_end $x

    # switch row over the loads
    # The drains, and the source of M21, cross the load row on metal5 and
    # land in the upper channel clear of its metal4 lines. The gates take sel
    # and selb from two local tracks under the row, and M8 jogs its gate out
    # to the left because its drains also drop.
    set x 2.5
    foreach name {XM21 XM25 XM27 XM8} key {M21 M25 M27 M8} {
        lassign $size($key) total length fingers
        set half [expr {$fingers * ($length + 0.38) / 2.0}]
        set centre [expr {$x + $half + ($key eq "M8" ? 0.6 : 0.34)}]
        while 1 {
            set drains [term_xs $key $centre D]
            set sources [term_xs $key $centre S]
            set gate [term_xs $key $centre G]
            switch $key {
                M21 {
                    set clear [expr {[metal4_free $drains $upper(cg) $upper(cg)]
                        && [metal4_free $sources $upper(vcas) $upper(vcas)]
                        && [metal4_free [expr {$sources + 0.5}] $y_selb_top $y_switch_gate]}]
                }
                M25 - M27 {
                    set drain_net [expr {$key eq "M25" ? "lgf" : "lgc"}]
                    set clear [expr {[metal4_free $drains $upper($drain_net) $upper($drain_net)]
                        && [metal4_free [expr {$sources + 0.5}] $y_sel_top $y_switch_gate]}]
                }
                M8 {
                    set clear [metal4_free [expr {[lindex $drains 0] - 0.5}] $y_selb_top $y_switch_gate]
                    foreach line $drains {
                        if {![metal4_free $line $y_src $y_switch_gate]} { set clear 0 }
                    }
                }
            }
            if {$clear} break
            set centre [snap [expr {$centre + 0.05}]]
        }
        device $name sg13_lv_pmos $key $centre $y_switch_gate bottom
        if {abs([px $name G] - $gate) > 0.01} { error "$name gate is not where expected" }
        set x [expr {$centre + $half + 1.2}]
    }
    set switch_end $x

    sd_to5 XM21 D $upper(cg)
    sd_to5 XM21 S $upper(vcas)
    gate_to XM21 $y_selb_top [end_jog XM21]
    foreach name {XM25 XM27} drain {lgf lgc} {
        sd_to5 $name D $upper($drain)
        connect_rail $name S $y_vdd
        gate_to $name $y_sel_top [end_jog $name]
    }
    gate_to XM8 $y_selb_top [expr {[px XM8 D0] - 0.5 - [px XM8 G]}]
    connect XM8 D $y_src
    connect_rail XM8 S $y_vdd
    # The capacitor row must leave TopMetal1 space to the next unit's.
    set cap_end [expr {$x_centre(XC1) - $x_centre(XC2) + $cap_w + 1.64}]
    set unit_width [snap [expr {max($load_end + 0.3, $switch_end + 0.3, $x_switch_end + 0.3, $cap_end, $tail_end + 0.3)}]]

    # local tracks of the switch row
    set src_x [concat [xs XM8 D] [xs XM10 S] [xs XM9 S] [xs XM11 S] [xs XM12 S]]
    track $y_src [tcl::mathfunc::min {*}$src_x] [tcl::mathfunc::max {*}$src_x]
    track $y_sel_top  $x_sel  [expr {[px XM27 G] + [end_jog XM27]}]
    track $y_selb_top $x_selb [expr {max([px XM21 G] + [end_jog XM21], [px XM8 D0] - 0.5)}]

    # rails and taps
    rect metal1 0 [expr {$y_vss - 0.4}] $unit_width [expr {$y_vss + 0.4}]
    rect psd 0.3 [expr {$y_vss - 0.2}] [expr {$unit_width - 0.3}] [expr {$y_vss + 0.2}]
    rect psc 0.4 [expr {$y_vss - 0.08}] [expr {$unit_width - 0.4}] [expr {$y_vss + 0.08}]
    rect metal1 0 [expr {$y_vdd - 0.4}] $unit_width [expr {$y_vdd + 0.4}]
    rect nsd 0.3 [expr {$y_vdd - 0.2}] [expr {$unit_width - 0.3}] [expr {$y_vdd + 0.2}]
    rect nsc 0.4 [expr {$y_vdd - 0.08}] [expr {$unit_width - 0.4}] [expr {$y_vdd + 0.08}]
    rect nwell 0 [expr {$y_load_gate - 0.6}] $unit_width [expr {$y_vdd + 0.6}]

    # buses across the unit
    foreach net {inp inn} { bus metal3 $lower($net) 0 $unit_width $signal_width }
    foreach net {outp outn} { bus metal3 $upper($net) 0 $unit_width $signal_width }
    bus metal3 $lower(vbn) 0 $unit_width
    foreach net {vss vdd vbp vcmfb vcas} { bus metal3 $upper($net) 0 $unit_width }
    foreach net $top_names { bus metal3 $top($net) 0 $unit_width }
    # lower vss track is local
    track $lower(vss) 0.3 [expr {$unit_width - 0.3}]

    # left zone straps
    foreach y [list $lower(vss) $upper(vss) $top(vss)] { stack $x_vss $y 3 4 }
    drop $x_vss $y_vss 1 $top(vss) 3
    drop $x_vdd $upper(vdd) 3 $y_vdd 1
    stack $x_sel  $lower(sel_l) 3 4
    stack $x_sel  $upper(sel) 3 4
    stack $x_sel  $y_sel_top 3 4
    vwire metal4 $x_sel $lower(sel_l) $top(sel4b)
    stack $x_selb $lower(selb_l) 3 4
    stack $x_selb $upper(selb) 3 4
    stack $x_selb $y_selb_top 3 4
    vwire metal4 $x_selb $lower(selb_l) $top(sel4b)

    # local tracks of the upper channel
    set cg_x [list [expr {[px XM13 G] + $cas_jog}] [px XM22 D] [px XM21 D]]
    set lgf_x [list [px XM24 D] [px XM9 G] [px XM11 G] [px XM25 D]]
    set lgc_x [list [px XM26 D] [px XM10 G] [px XM12 G] [px XM27 D]]
    track $upper(cg)   [tcl::mathfunc::min {*}$cg_x] [tcl::mathfunc::max {*}$cg_x]
    track $upper(sel)  $x_sel [expr {[px XM26 G] + [end_jog XM26]}]
    track $upper(selb) $x_selb [expr {[px XM22 G] + [end_jog XM22]}]
    track $upper(lgf)  [tcl::mathfunc::min {*}$lgf_x] [tcl::mathfunc::max {*}$lgf_x]
    track $upper(lgc)  [tcl::mathfunc::min {*}$lgc_x] [tcl::mathfunc::max {*}$lgc_x]

    # names of inner nets, for the extracted netlist
    foreach pair {XM1 XM3 XM4 XM2} net {dn dd3 dd4 dp} {
        net_label $net metal4 [px $pair D] [py $pair D]
    }
    net_label tail  metal3 [lindex [xs XM6 S] 0] $lower(tail)
    net_label tailm metal3 [lindex [xs XM6 D] 0] $lower(tailm)
    net_label taild metal3 [px XM3 S] $lower(taild)
    net_label cg  metal3 [px XM13 G] $upper(cg)
    net_label lgf metal3 [lindex [xs XM24 D] 0] $upper(lgf)
    net_label lgc metal3 [lindex [xs XM26 D] 0] $upper(lgc)
    net_label src metal3 [lindex [xs XM8 D] 0] $y_src

    # ports
    foreach net {inp inn vbn} { port_label $net metal3 0.05 [expr {$lower($net) - 0.15}] 0.3 [expr {$lower($net) + 0.15}] }
    foreach net {vbp vcmfb vcas outn outp} { port_label $net metal3 0.05 [expr {$upper($net) - 0.15}] 0.3 [expr {$upper($net) + 0.15}] }
    port_label vdd metal1 0.05 [expr {$y_vdd - 0.3}] 0.3 [expr {$y_vdd + 0.3}]
    port_label vss metal1 0.05 [expr {$y_vss - 0.3}] 0.3 [expr {$y_vss + 0.3}]
    port_label sel  metal4 [expr {$x_sel - 0.1}]  [expr {$top(sel4b) - 0.1}] [expr {$x_sel + 0.1}]  [expr {$top(sel4b) + 0.1}]
    port_label selb metal4 [expr {$x_selb - 0.1}] [expr {$top(sel4b) - 0.1}] [expr {$x_selb + 0.1}] [expr {$top(sel4b) + 0.1}]

    select top cell
    set unit_bbox [box values]
    select clear

    set bus_y [dict create]
    foreach net {inp inn vbn} { dict set bus_y $net $lower($net) }
    foreach net {vbp vcmfb vcas outn outp} { dict set bus_y $net $upper($net) }
    foreach net $top_names { dict set bus_y $net $top($net) }
    dict set bus_y vdd $y_vdd
    dict set bus_y vss $y_vss
    dict set bus_y vss_top $top(vss)
    dict set bus_y sel_x $x_sel
    dict set bus_y selb_x $x_selb
}

# ------------------------------------------------------------------------------
# Composite, eleven abutted units
# ------------------------------------------------------------------------------
# The order centres the fixed units and every switched group on the row.
# Each unit's select stubs cross all select buses, and one stack per stub
# picks its bus here (a fixed unit takes vdd and vss).

set row_order {F 4 2 F 4 1 4 F 2 4 F}

proc draw_composite {} {
    global row_order unit_width unit_bbox bus_y edit_cell
    set edit_cell gm_composite
    cellname create gm_composite
    load gm_composite
    units microns

    set x_sel  [dict get $bus_y sel_x]
    set x_selb [dict get $bus_y selb_x]
    set k 0
    foreach group $row_order {
        set x [expr {$k * $unit_width}]
        box values $x 0 $x 0
        getcell gm_unit
        identify XU[expr {$k + 1}]
        select cell XU[expr {$k + 1}]
        move to [expr {$x + [lindex $unit_bbox 0]}] [lindex $unit_bbox 1]
        select clear
        if {$group eq "F"} {
            stack [expr {$x + $x_sel}] [dict get $bus_y vdd] 1 4
            stack [expr {$x + $x_selb}] [dict get $bus_y vss_top] 3 4
        } else {
            stack [expr {$x + $x_sel}] [dict get $bus_y sel$group] 3 4
            stack [expr {$x + $x_selb}] [dict get $bus_y sel${group}b] 3 4
        }
        incr k
    }

    # ports at the left end of the row
    foreach net {inp inn vbn vbp vcmfb vcas outn outp sel1 sel1b sel2 sel2b sel4 sel4b} {
        set y [dict get $bus_y $net]
        port_label $net metal3 0.05 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    foreach net {vdd vss} {
        set y [dict get $bus_y $net]
        port_label $net metal1 0.05 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Common-mode detector
# ------------------------------------------------------------------------------
# The tail sits between the two followers, with a dummy at each end.

proc draw_detector {} {
    global size pitch edit_cell
    set edit_cell cmfb_detector
    cellname create cmfb_detector
    load cmfb_detector
    units microns

    set w_max [expr {max([lindex $size(DM1) 0], [lindex $size(DM3) 0])}]
    set y_vss 0.4
    set y0 1.4
    # empty tracks part the two inputs, as in the composite
    foreach net {vss vbn - outn - - outp} {
        set track($net) $y0
        set y0 [expr {$y0 + $pitch}]
    }
    set y_gate [expr {$y0 + 0.5}]
    set y_vdet [expr {$y_gate + 0.22 + $w_max + 1.3}]
    set y_vdd  [expr {$y_vdet + 1.0}]

    set x 1.0
    foreach name {XD1 XM1 XM3 XM2 XD2} key {DM1 DM1 DM3 DM2 DM2} {
        set half [expr {[lindex $size($key) 2] * ([lindex $size($key) 1] + 0.38) / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        device $name sg13_lv_nmos $key $x $y_gate bottom
        set x [expr {$x + $half + 0.8}]
    }
    set width [snap [expr {$x + 0.2}]]

    rect metal1 0 [expr {$y_vss - 0.4}] $width [expr {$y_vss + 0.4}]
    rect psd 0.3 [expr {$y_vss - 0.2}] [expr {$width - 0.3}] [expr {$y_vss + 0.2}]
    rect psc 0.4 [expr {$y_vss - 0.08}] [expr {$width - 0.4}] [expr {$y_vss + 0.08}]
    rect metal1 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

    foreach net {vbn outn outp} { bus metal3 $track($net) 0 $width }
    track $track(vss) 0.3 [expr {$width - 0.3}]
    set vdet_x [concat [xs XM1 S] [xs XM2 S] [xs XM3 D]]
    track $y_vdet [tcl::mathfunc::min {*}$vdet_x] [tcl::mathfunc::max {*}$vdet_x]
    stack 0.6 $track(vss) 3 4
    drop 0.6 $y_vss 1 $track(vss) 3

    foreach name {XD1 XD2} {
        connect $name D $track(vss)
        connect $name S $track(vss)
        gate_to $name $track(vss)
    }
    foreach name {XM1 XM2} net {outp outn} {
        connect_rail $name D $y_vdd
        connect $name S $y_vdet
        gate_to $name $track($net)
    }
    connect XM3 D $y_vdet
    connect XM3 S $track(vss)
    gate_to XM3 $track(vbn)

    foreach net {vbn outn outp} {
        port_label $net metal3 0.05 [expr {$track($net) - 0.15}] 0.3 [expr {$track($net) + 0.15}]
    }
    set x [lindex [xs XM1 S] 0]
    port_label vdet metal3 $x [expr {$y_vdet - 0.15}] [expr {$x + 0.25}] [expr {$y_vdet + 0.15}]
    port_label vdd metal1 0.05 [expr {$y_vdd - 0.3}] 0.3 [expr {$y_vdd + 0.3}]
    port_label vss metal1 0.05 [expr {$y_vss - 0.3}] 0.3 [expr {$y_vss + 0.3}]
}

# ------------------------------------------------------------------------------
# Build and write
# ------------------------------------------------------------------------------

draw_unit
draw_composite
draw_detector

file mkdir $out_dir
cd $out_dir
load gm_composite
catch {cellname delete (UNNAMED)}
writeall force
foreach cell {gm_composite cmfb_detector} {
    load $cell
    gds write $cell.gds
}
puts [format "gm_unit %.2f x %.2f um, row of eleven %.2f um" $unit_width $unit_height [expr {[llength $row_order] * $unit_width}]]
quit -noprompt
