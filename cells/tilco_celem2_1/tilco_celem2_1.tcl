# tilco_celem2_1 layout

tilco::begin tilco_celem2_1 11
tilco::frame

# Rings around both rows
tilco::nring 0.185 5.095
tilco::pring 0.185 5.095

# Diffusion strips, one a row
tilco::nstrip 0.695 4.405
tilco::pstrip 0.695 4.405

# Gate columns, left to right: Y A A B B Y and the output inverter
set gates {
    y1 1.035
    a1 1.565
    a2 2.075
    b1 2.385
    b2 2.895
    y2 3.395
    i  3.935
}
foreach {name x} $gates {
    tilco::gate n $x [expr {$name in {y1 y2}}]
    tilco::gate p $x
}

# Y gates of the NMOS row joined by a runner below the row
tilco::runner 1.035 3.525

# A and B gates bridged in pairs, in both rows
foreach row {n p} {
    tilco::bridge $row 1.565 2.205
    tilco::bridge $row 2.385 3.025
}

# Gate pads, in both rows at the same x
foreach x {1.235 1.885 2.705 3.355 3.865} {
    tilco::pad n $x
    tilco::pad p $x
}

# NMOS contacts: Yb and Y on two rows, VSS on the lower row only
foreach x {0.845 2.705 4.255} {
    tilco::cut ndc $x 0.86
    tilco::cut ndc $x 1.30
}
foreach x {1.885 3.745} {
    tilco::cut ndc $x 0.86
    tilco::rect m1 [tilco::fmt [expr {$x - 0.08}]] 0 [tilco::fmt [expr {$x + 0.08}]] 0.99
}

# PMOS contacts: Yb on the track row and above, VDD above the track
foreach x {0.845 2.705 4.255} {
    foreach y {3.56 3.90 4.24} { tilco::cut pdc $x $y }
}
foreach x {1.885 3.745} {
    tilco::cut_h pdc $x 3.90
    tilco::cut pdc $x 4.24
    tilco::rect m1 [tilco::fmt [expr {$x - 0.08}]] 3.82 [tilco::fmt [expr {$x + 0.08}]] $tilco::row
}

# Yb: tracks over each row, the inverter pads and the column at the left
tilco::rect m1 0.765 1.22 3.945 1.38
tilco::rect m1 0.765 3.48 3.945 3.64
tilco::rect m1 3.785 1.38 3.945 1.59
tilco::rect m1 3.785 3.27 3.945 3.48
tilco::rect m1 0.765 0.73 0.925 4.37
tilco::rect m1 2.625 0.73 2.785 1.38
tilco::rect m1 2.625 3.48 2.785 4.37
tilco::node Yb 0.845 2.52

# Columns across the channel: Y at the left, A, B, Y at the right
tilco::rect m1 1.155 1.59 1.315 3.27
tilco::rect m1 1.805 1.59 1.965 3.27
tilco::rect m1 2.625 1.59 2.785 3.27
tilco::rect m1 3.275 1.59 3.435 3.27

# Output drain column, joined to the Y gates in the channel
tilco::rect m1 4.175 0.73 4.335 4.37
tilco::rect m1 3.275 2.44 4.335 2.60

tilco::pin A input {*}[tilco::landing 3 5 6]
tilco::pin B input {*}[tilco::landing 5 5 6]
tilco::pin Y output {*}[tilco::landing 8 5 6]

tilco::finish $::tilco_build
