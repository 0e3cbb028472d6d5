# tilco_dicelatch_1 layout

set gate $tilco::gate_length
set bar $tilco::bar

# Columns from left to right: output inverter, clock inverters (three PMOS
# fingers each), the ring of X0 and X1, the ring of X2 and X3. Gates are of
# the template's gate length and the ring bars of its bar width. A diffusion
# with a Metal1 column beside a gate with pads is wide enough that the
# column clears the pads (M1.b).
set items [subst -nocommands {
    edge 0.49
    Si 0.50 QI $gate Q 0.50
    gap1 0.60
    K0 0.34 C0a $gate Sp1 0.38 C0b $gate K0b 0.38 C0c $gate Cg 0.38
    C1a $gate K1a 0.38 C1b $gate Sp3 0.38 C1c $gate K1 0.34
    gap2 0.21 barL $bar inL 0.21
    S0 0.50 A0 $gate X0 0.55 T0 $gate D0 0.34 gapL 0.96 Db1 0.34 T1 $gate X1 0.55
    A1 $gate S1 0.70 DI $gate Db2 0.49
    outL 0.21 barM $bar inR 0.21
    S2 0.50 A2 $gate X2 0.55 T2 $gate D2 0.34 gapR 0.96 Db3 0.34 T3 $gate X3 0.55
    A3 $gate S3 0.50
    outR 0.21 barR $bar
}]

# Metal1 column of each diffusion: centred between two gates, 0.15 inside
# the outer edge of an end diffusion, 0.19 from the transmission gate of a
# node diffusion
proc contact_column_x {name} {
    global place
    lassign [dict get $place $name] left right
    switch -- $name {
        Si - S0 - S2 - K0 - Db1 - Db3 { return [expr {$left + 0.15}] }
        Q - Db2 - D0 - D2 - K1 - S3 { return [expr {$right - 0.15}] }
        X0 - X2 { return [expr {$right - 0.19}] }
        X1 - X3 { return [expr {$left + 0.19}] }
        default { return [expr {($left + $right) / 2.0}] }
    }
}

# Edges of a placed item
proc left_edge {name} { return [lindex [dict get $::place $name] 0] }
proc right_edge {name} { return [lindex [dict get $::place $name] 1] }

# Column of a track point, a gap column or the column of an item
proc point_column_x {name} {
    global gaps
    if {[dict exists $gaps $name]} { return [dict get $gaps $name] }
    return [contact_column_x $name]
}

# Distance from x up to the next Metal2 track
proc shift_to_track {x} {
    set site $tilco::site
    set steps [expr {($x - $site / 2.0) / $site}]
    return [expr {(ceil($steps - 1e-6) - $steps) * $site}]
}

# Height of Metal1 track line n
proc track_y {n} {
    return [expr {$n * $tilco::track}]
}

# Diffusion strips of one row, each from its first item to its last
proc draw_strips {row spans} {
    foreach {first last} $spans {
        tilco::${row}strip [tilco::fmt [left_edge $first]] [tilco::fmt [right_edge $last]]
    }
}

# Poly riser of gate width from the runner up to an NMOS pad at x
proc draw_gate_riser {x} {
    set half [expr {$tilco::gate_length / 2.0}]
    tilco::rect poly [tilco::fmt [expr {$x - $half}]] [lindex $tilco::runner 0] \
        [tilco::fmt [expr {$x + $half}]] [tilco::fmt [expr {$tilco::npad_y + 0.15}]]
    tilco::pad n [tilco::fmt $x]
}

# Widen the spacers so that the pin columns of Q, GATE and D sit on
# Metal2 tracks
foreach {spacer name} {edge Q gap1 Cg gap2 D0} {
    set place [tilco::columns 0 $items]
    set shift [shift_to_track [contact_column_x $name]]
    dict set items $spacer [expr {[dict get $items $spacer] + $shift}]
}
set place [tilco::columns 0 $items]

# Gap columns: the runner's riser and the bridge's pad of each ring, one
# and two Metal1 pitches right of its D column
set gaps {}
foreach {riser pad diffusion} {Ga Gb D0 Ga2 Gb2 D2} {
    set x [contact_column_x $diffusion]
    dict set gaps $riser [expr {$x + $tilco::track}]
    dict set gaps $pad [expr {$x + 2 * $tilco::track}]
}
set Cg [contact_column_x Cg]

set sites [expr {int(ceil(([right_edge barR] + $tilco::ring_side) / $tilco::site - 1e-6))}]
tilco::begin tilco_dicelatch_1 $sites
tilco::frame

# Rings of the two halves; they share the middle bar
tilco::nring [tilco::fmt [left_edge barL]] [tilco::fmt [right_edge barM]]
tilco::nring [tilco::fmt [left_edge barM]] [tilco::fmt [right_edge barR]]
tilco::pring [tilco::fmt [left_edge barL]] [tilco::fmt [right_edge barM]]
tilco::pring [tilco::fmt [left_edge barM]] [tilco::fmt [right_edge barR]]

# Diffusion strips
draw_strips n {Si Q K0 Sp1 Sp3 K1 S0 D0 Db1 Db2 S2 D2 Db3 S3}
draw_strips p {Si Q K0 K1 S0 D0 Db1 Db2 S2 D2 Db3 S3}

# Gates: runner gates of the NMOS row, all others with their own poly
foreach name {C0a C1c T0 T1 T2 T3} {
    tilco::gate n [tilco::fmt [left_edge $name]] 1
}
foreach name {QI A0 A1 DI A2 A3} {
    tilco::gate n [tilco::fmt [left_edge $name]]
}
foreach name {QI C0a C0b C0c C1a C1b C1c A0 T0 T1 A1 DI A2 T2 T3 A3} {
    tilco::gate p [tilco::fmt [left_edge $name]]
}

# Runners under the NMOS row with a riser to a pad, and bridges across the
# PMOS pad zone with a pad: GATE to the clock inverters and to the
# transmission gates, ckb0 and ckb1 to the transmission gates
foreach {first last riser_x} [list C0a C1c $Cg T0 T1 [dict get $gaps Ga] T2 T3 [dict get $gaps Ga2]] {
    tilco::runner [tilco::fmt [left_edge $first]] [tilco::fmt [right_edge $last]]
    draw_gate_riser $riser_x
}
foreach {first last pad_x} [list C0a C1c $Cg T0 T1 [dict get $gaps Gb] T2 T3 [dict get $gaps Gb2]] {
    tilco::bridge p [tilco::fmt [left_edge $first]] [tilco::fmt [right_edge $last]]
    tilco::pad p [tilco::fmt $pad_x]
}

# Gate pads of the DICE, the data and the output inverters
foreach name {QI A0 A1 DI A2 A3} {
    set x [tilco::fmt [contact_column_x $name]]
    tilco::pad n $x
    tilco::pad p $x
}

# Sources strapped to the rails
foreach name {Si Sp1 Sp3 S0 S1 S2 S3} {
    tilco::source n [contact_column_x $name]
    tilco::source p [contact_column_x $name]
}
tilco::source p $Cg

# Drains: full columns from the NMOS strip to the PMOS strip where both
# rows hold the same net, PMOS only for the inner clock fingers
foreach name {Q K0 K1 X0 X1 X2 X3 D0 Db1 Db2 D2 Db3} {
    set x [contact_column_x $name]
    tilco::drain n $x
    tilco::drain p $x
    tilco::m1v $x [lindex $tilco::ncontacts end] [lindex $tilco::pcontacts 0]
}
foreach name {K0b K1a} {
    tilco::drain p [contact_column_x $name]
}

# Columns of single-net gates through the channel
foreach name {QI DI} {
    tilco::m1v [contact_column_x $name] $tilco::npad_y $tilco::ppad_y
}
tilco::m1v $Cg $tilco::npad_y $tilco::ppad_y

# Metal2 tracks: net, Metal1 track line, then the points in order; a point
# is a diffusion column, a gate column (QI, DI, Cg), a gap column, or the
# pad of one row of a DICE gate column (A0.n is the NMOS pad of A0)
set tracks {
    ckb1 2 {K1 Gb2}
    X1 3 {QI A0.n X1}
    Db 3 {Db2 Db3}
    GATE 4 {Cg Ga}
    X2 4 {A1.n X2}
    X3 5 {A0.p A2.n X3}
    X0 6 {X0 A1.p A3.n}
    GATE 7 {Ga Ga2}
    D 8 {D0 DI D2}
    ckb0 9 {K0 K0b Gb}
    X1 9 {X1 A2.p}
    ckb1 10 {K1a K1}
    Db 10 {Db1 Db2}
    X2 10 {X2 A3.p}
}

# Vias and Metal2, with the track heights that each point reaches
set reach {}
foreach {net line points} $tracks {
    set y [track_y $line]
    set xs {}
    foreach point $points {
        set x [point_column_x [lindex [split $point .] 0]]
        lappend xs $x
        tilco::via $x $y
        dict lappend reach $point $y
    }
    tilco::m2h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Metal1 from each pad to the vias of its point; the riser pads of the
# gap columns are NMOS pads and their bridge pads PMOS pads
dict for {point heights} $reach {
    set name [lindex [split $point .] 0]
    if {[string match *.n $point] || $name in {Ga Ga2}} {
        set pad $tilco::npad_y
    } elseif {[string match *.p $point] || $name in {Gb Gb2}} {
        set pad $tilco::ppad_y
    } elseif {$name in {QI DI Cg}} {
        set pad [expr {[tcl::mathfunc::min {*}$heights] < $tilco::npad_y ? $tilco::npad_y : $tilco::ppad_y}]
    } else {
        continue
    }
    set x [point_column_x $name]
    tilco::m1v $x [tcl::mathfunc::min $pad {*}$heights] [tcl::mathfunc::max $pad {*}$heights]

    # A via on an NMOS pad alone needs more Metal1 for its area (M1.d)
    if {[string match *.n $point] && [tcl::mathfunc::max {*}[lmap y $heights {expr {abs($y - $pad)}}]] < 0.05} {
        tilco::rect m1 [tilco::fmt [expr {$x - 0.13}]] 1.50 [tilco::fmt [expr {$x + 0.13}]] 1.85
    }
}

# Storage node labels, half a pitch between Metal1 track lines 5 and 6
foreach name {X0 X1 X2 X3} {
    tilco::node $name [tilco::fmt [contact_column_x $name]] [tilco::fmt [track_y 5.5]]
}

# Pins on Metal2 track columns, in the order of the subcircuit
set gate_pin [tilco::landing [tilco::column_of $Cg] 5 6]

# Fill between the GATE via and pin so that no notch is left (M1.b)
set via_y [tcl::mathfunc::min {*}[dict get $reach Cg]]
tilco::rect m1 [tilco::fmt [expr {$Cg - 0.105}]] [tilco::fmt [expr {$via_y - 0.145}]] \
    [tilco::fmt [expr {$Cg + 0.105}]] [lindex $gate_pin 3]

tilco::pin D input {*}[tilco::landing [tilco::column_of [contact_column_x D0]] 10]
tilco::pin GATE input {*}$gate_pin
tilco::pin Q output {*}[tilco::landing [tilco::column_of [contact_column_x Q]] 5 6]

tilco::finish $::tilco_build
