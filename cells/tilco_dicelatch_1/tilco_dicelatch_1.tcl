# tilco_dicelatch_1 layout

# Columns from left to right: output inverter, clock inverters (three PMOS
# fingers each), the ring of X0 and X1, the ring of X2 and X3. Gates are
# 0.13 wide; a diffusion with a Metal1 column beside a gate with pads is
# wide enough that the column clears the pads (M1.b).
set items {
    edge 0.49
    Si 0.50 QI 0.13 Q 0.50
    gap1 0.60
    K0 0.34 C0a 0.13 Sp1 0.38 C0b 0.13 K0b 0.38 C0c 0.13 Cg 0.38
    C1a 0.13 K1a 0.38 C1b 0.13 Sp3 0.38 C1c 0.13 K1 0.34
    gap2 0.21 barL 0.30 inL 0.21
    S0 0.50 A0 0.13 X0 0.55 T0 0.13 D0 0.34 gapL 0.96 Db1 0.34 T1 0.13 X1 0.55
    A1 0.13 S1 0.70 DI 0.13 Db2 0.49
    outL 0.21 barM 0.30 inR 0.21
    S2 0.50 A2 0.13 X2 0.55 T2 0.13 D2 0.34 gapR 0.96 Db3 0.34 T3 0.13 X3 0.55
    A3 0.13 S3 0.50
    outR 0.21 barR 0.30
}

# Metal1 column of each diffusion: centred between two gates, 0.15 inside
# the outer edge of an end diffusion, 0.19 from the transmission gate of a
# node diffusion
proc column {name} {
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

proc left {name} { return [lindex [dict get $::place $name] 0] }
proc right {name} { return [lindex [dict get $::place $name] 1] }

# Widen the spacers so that the pin columns of Q, GATE and D sit on
# Metal2 tracks (x = 0.24 + 0.48 j)
foreach {spacer name} {edge Q gap1 Cg gap2 D0} {
    set place [tilco::columns 0 $items]
    set x [column $name]
    set steps [expr {($x - 0.24) / 0.48}]
    set shift [expr {(ceil($steps - 1e-6) - $steps) * 0.48}]
    dict set items $spacer [expr {[dict get $items $spacer] + $shift}]
}
set place [tilco::columns 0 $items]

# Gap columns: the runner's riser and the bridge's pad of each ring
set gaps [dict create \
    Ga [expr {[column D0] + 0.42}] Gb [expr {[column D0] + 0.84}] \
    Ga2 [expr {[column D2] + 0.42}] Gb2 [expr {[column D2] + 0.84}]]
set Cg [column Cg]

set sites [expr {int(ceil(([right barR] + 0.185) / 0.48 - 1e-6))}]
tilco::begin tilco_dicelatch_1 $sites
tilco::frame

# Rings of the two halves; they share the middle bar
tilco::nring [tilco::fmt [left barL]] [tilco::fmt [right barM]]
tilco::nring [tilco::fmt [left barM]] [tilco::fmt [right barR]]
tilco::pring [tilco::fmt [left barL]] [tilco::fmt [right barM]]
tilco::pring [tilco::fmt [left barM]] [tilco::fmt [right barR]]

# Diffusion strips
proc strips {row spans} {
    foreach {first last} $spans {
        tilco::${row}strip [tilco::fmt [left $first]] [tilco::fmt [right $last]]
    }
}
strips n {Si Q K0 Sp1 Sp3 K1 S0 D0 Db1 Db2 S2 D2 Db3 S3}
strips p {Si Q K0 K1 S0 D0 Db1 Db2 S2 D2 Db3 S3}

# Gates: runner gates of the NMOS row, all others with their own poly
foreach name {C0a C1c T0 T1 T2 T3} {
    tilco::gate n [tilco::fmt [left $name]] 1
}
foreach name {QI A0 A1 DI A2 A3} {
    tilco::gate n [tilco::fmt [left $name]]
}
foreach name {QI C0a C0b C0c C1a C1b C1c A0 T0 T1 A1 DI A2 T2 T3 A3} {
    tilco::gate p [tilco::fmt [left $name]]
}

# Runners under the NMOS row with a riser to a pad, and bridges across the
# PMOS pad zone with a pad: GATE to the clock inverters and to the
# transmission gates, ckb0 and ckb1 to the transmission gates
proc riser {x} {
    tilco::rect poly [tilco::fmt [expr {$x - 0.065}]] [lindex $tilco::runner 0] \
        [tilco::fmt [expr {$x + 0.065}]] [tilco::fmt [expr {$tilco::npad_y + 0.15}]]
    tilco::pad n [tilco::fmt $x]
}
foreach {first last riser_x} [list C0a C1c $Cg T0 T1 [dict get $gaps Ga] T2 T3 [dict get $gaps Ga2]] {
    tilco::runner [tilco::fmt [left $first]] [tilco::fmt [right $last]]
    riser $riser_x
}
foreach {first last pad_x} [list C0a C1c $Cg T0 T1 [dict get $gaps Gb] T2 T3 [dict get $gaps Gb2]] {
    tilco::bridge p [tilco::fmt [left $first]] [tilco::fmt [right $last]]
    tilco::pad p [tilco::fmt $pad_x]
}

# Gate pads of the DICE, the data and the output inverters
foreach name {QI A0 A1 DI A2 A3} {
    set x [tilco::fmt [column $name]]
    tilco::pad n $x
    tilco::pad p $x
}

# Sources strapped to the rails
foreach name {Si Sp1 Sp3 S0 S1 S2 S3} {
    tilco::source n [column $name]
    tilco::source p [column $name]
}
tilco::source p $Cg

# Drains: full columns from the NMOS strip to the PMOS strip where both
# rows hold the same net, PMOS only for the inner clock fingers
foreach name {Q K0 K1 X0 X1 X2 X3 D0 Db1 Db2 D2 Db3} {
    set x [column $name]
    tilco::drain n $x
    tilco::drain p $x
    tilco::m1v $x 1.38 3.48
}
foreach name {K0b K1a} {
    tilco::drain p [column $name]
}

# Columns of single-net gates through the channel
foreach name {QI DI} {
    tilco::m1v [column $name] $tilco::npad_y $tilco::ppad_y
}
tilco::m1v $Cg $tilco::npad_y $tilco::ppad_y

# Metal2 tracks: net, track y, then the points in order; a point is a
# diffusion column, a gate column (QI, DI, Cg), a gap column, or the pad
# of one row of a DICE gate column (A0.n is the NMOS pad of A0)
set tracks {
    ckb1 0.84 {K1 Gb2}
    X1 1.26 {QI A0.n X1}
    Db 1.26 {Db2 Db3}
    GATE 1.68 {Cg Ga}
    X2 1.68 {A1.n X2}
    X3 2.10 {A0.p A2.n X3}
    X0 2.52 {X0 A1.p A3.n}
    GATE 2.94 {Ga Ga2}
    D 3.36 {D0 DI D2}
    ckb0 3.78 {K0 K0b Gb}
    X1 3.78 {X1 A2.p}
    ckb1 4.20 {K1a K1}
    Db 4.20 {Db1 Db2}
    X2 4.20 {X2 A3.p}
}

# Vias and Metal2, with the track heights that each point reaches
set reach {}
foreach {net y points} $tracks {
    set xs {}
    foreach point $points {
        set name [lindex [split $point .] 0]
        set x [expr {[dict exists $gaps $name] ? [dict get $gaps $name] : [column $name]}]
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
    set x [expr {[dict exists $gaps $name] ? [dict get $gaps $name] : [column $name]}]
    tilco::m1v $x [tcl::mathfunc::min $pad {*}$heights] [tcl::mathfunc::max $pad {*}$heights]

    # A via on an NMOS pad alone needs more Metal1 for its area (M1.d)
    if {[string match *.n $point] && [tcl::mathfunc::max {*}[lmap y $heights {expr {abs($y - $pad)}}]] < 0.05} {
        tilco::rect m1 [tilco::fmt [expr {$x - 0.13}]] 1.50 [tilco::fmt [expr {$x + 0.13}]] 1.85
    }
}

# Storage node labels
foreach name {X0 X1 X2 X3} {
    tilco::node $name [tilco::fmt [column $name]] 2.31
}

# Pins on Metal2 track columns, in the order of the subcircuit
proc track_column {x} {
    return [expr {round(($x - 0.24) / 0.48)}]
}
# Fill between the GATE via and pin so that no notch is left (M1.b)
tilco::rect m1 [tilco::fmt [expr {$Cg - 0.105}]] 1.535 [tilco::fmt [expr {$Cg + 0.105}]] 2.625

tilco::pin D input {*}[tilco::landing [track_column [column D0]] 10]
tilco::pin GATE input {*}[tilco::landing [track_column $Cg] 5 6]
tilco::pin Q output {*}[tilco::landing [track_column [column Q]] 5 6]

tilco::finish $::tilco_build
