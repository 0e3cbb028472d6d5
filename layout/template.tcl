# Tilco row template

source [file join [file dirname [file normalize [info script]]] .. common row.tcl]

# Every figure of common/row.txt becomes a variable of the template
namespace eval tilco {
    variable cell ""
    variable width 0
    variable port_index 0
}
row::define tilco

# Paint one rectangle, corners in um
proc tilco::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tilco::fmt {value} {
    return [format %.3f $value]
}

# Paint a contact square centred on (x, y)
proc tilco::cut {type x y} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect $type [fmt [expr {$x - $half}]] [fmt [expr {$y - $half}]] \
        [fmt [expr {$x + $half}]] [fmt [expr {$y + $half}]]
}

# Contact with Metal1 carried 0.05 past it on two opposite sides (M1.c1)
proc tilco::cut_h {type x y} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect m1 [fmt [expr {$x - $half - 0.05}]] [fmt [expr {$y - $half}]] \
        [fmt [expr {$x + $half + 0.05}]] [fmt [expr {$y + $half}]]
    cut $type $x $y
}

proc tilco::cut_v {type x y} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect m1 [fmt [expr {$x - $half}]] [fmt [expr {$y - $half - 0.05}]] \
        [fmt [expr {$x + $half}]] [fmt [expr {$y + $half + 0.05}]]
    cut $type $x $y
}

# Gate contact: poly pad 0.30 square around a poly contact (Cnt.d)
proc tilco::gate_pad {x y} {
    rect poly [fmt [expr {$x - 0.15}]] [fmt [expr {$y - 0.15}]] \
        [fmt [expr {$x + 0.15}]] [fmt [expr {$y + 0.15}]]
    cut_h pc $x $y
}

# Diffusion strips of the NMOS and PMOS rows, from x1 to x2
proc tilco::nstrip {x1 x2} {
    lassign $tilco::nrow low high
    rect ndiff $x1 $low $x2 $high
}

proc tilco::pstrip {x1 x2} {
    lassign $tilco::prow low high
    rect pdiff $x1 $low $x2 $high
}

# Gate of the NMOS or PMOS row with its left edge at x; an NMOS gate on
# the runner reaches down to it
proc tilco::gate {row x {to_runner 0}} {
    variable gate_length
    lassign [set tilco::${row}gate] low high
    if {$to_runner} { set low [lindex $tilco::runner 0] }
    rect poly $x $low [fmt [expr {$x + $gate_length}]] $high
}

# Poly runner under the NMOS row from x1 to x2
proc tilco::runner {x1 x2} {
    lassign $tilco::runner low high
    rect poly $x1 $low $x2 $high
}

# Poly bar across the pad zone of one row, joining gates x1 to x2
proc tilco::bridge {row x1 x2} {
    set y [set tilco::${row}pad_y]
    rect poly $x1 [fmt [expr {$y - 0.15}]] $x2 [fmt [expr {$y + 0.15}]]
}

# Gate pad of one row centred at x
proc tilco::pad {row x} {
    gate_pad $x [set tilco::${row}pad_y]
}

# Start a cell of a whole number of sites
proc tilco::begin {name sites} {
    variable cell $name
    variable width [expr {$sites * $tilco::site}]
    variable port_index 0
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
}

# Rails, tie rows and the NWell that every cell but fill carries
proc tilco::frame {} {
    variable width
    variable row
    variable rail_half
    variable tie_half
    variable well_edge
    variable well_over
    variable well_side
    variable site

    set w [fmt $width]
    set top [fmt [expr {$row + $well_over}]]
    rect nwell [fmt [expr {-$well_side}]] $well_edge [fmt [expr {$width + $well_side}]] $top

    rect psd 0 [fmt [expr {-$tie_half}]] $w $tie_half
    rect nsd 0 [fmt [expr {$row - $tie_half}]] $w [fmt [expr {$row + $tie_half}]]

    rect m1 0 [fmt [expr {-$rail_half}]] $w $rail_half
    rect m1 0 [fmt [expr {$row - $rail_half}]] $w [fmt [expr {$row + $rail_half}]]

    # Tie contacts on the site centres
    set sites [expr {round($width / $site)}]
    for {set i 0} {$i < $sites} {incr i} {
        set x [column_x $i]
        cut psc $x 0
        cut nsc $x $row
    }

    rail VSS 0 ground
    rail VDD $row power
}

proc tilco::rail {name y use} {
    variable width
    variable rail_half
    variable port_index
    box 0um [fmt [expr {$y - $rail_half}]]um [fmt $width]um [fmt [expr {$y + $rail_half}]]um
    label $name c m1
    port make [expr {$y > 0 ? 1000 : 1001}]
    port use $use
    port class inout
}

# Label a pin on Metal1 and make it a port
proc tilco::pin {name direction x1 y1 x2 y2} {
    variable port_index
    rect m1 $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m1
    incr port_index
    port make $port_index
    port use signal
    port class $direction
}

# Label an inner net on Metal1 so that the ring deck finds it
proc tilco::node {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c m1
}

# Via1 landings (0.29 by 0.21) centred on Metal2 track column and on
# Metal1 track lines first to last, as one rectangle
proc tilco::landing {column first {last ""}} {
    variable track
    variable landing
    if {$last eq ""} { set last $first }
    set x [column_x $column]
    lassign $landing along across
    return [list [fmt [expr {$x - $along / 2.0}]] [fmt [expr {$first * $track - $across / 2.0}]] \
        [fmt [expr {$x + $along / 2.0}]] [fmt [expr {$last * $track + $across / 2.0}]]]
}

# Centre of Metal2 track column j, on the centre of site j
proc tilco::column_x {column} {
    variable site
    return [expr {$site / 2.0 + $column * $site}]
}

# Metal2 track column nearest to x
proc tilco::column_of {x} {
    variable site
    return [expr {round(($x - $site / 2.0) / $site)}]
}

# Closed ptap1 ring from x1 to x2, its bottom bar the VSS tie row
proc tilco::nring {x1 x2} {
    variable bar
    variable nring_top
    lassign $nring_top low high
    rect psd $x1 0 $x2 $high
    box [fmt [expr {$x1 + $bar}]]um ${tilco::tie_half}um [fmt [expr {$x2 - $bar}]]um ${low}um
    erase psd
    ring_straps $x1 $x2 0 $high [expr {($low + $high) / 2.0}] psc
}

# Closed ntap1 ring from x1 to x2, its top bar the VDD tie row
proc tilco::pring {x1 x2} {
    variable bar
    variable row
    variable pring_bottom
    lassign $pring_bottom low high
    rect nsd $x1 $low $x2 $row
    box [fmt [expr {$x1 + $bar}]]um ${high}um [fmt [expr {$x2 - $bar}]]um \
        [fmt [expr {$row - $tilco::tie_half}]]um
    erase nsd
    ring_straps $x1 $x2 $row $low [expr {($low + $high) / 2.0}] nsc
}

# Ring contacts on the side bars and the inner corners, strapped to the
# rail at rail_y along each side bar
proc tilco::ring_straps {x1 x2 rail_y far corner_y type} {
    variable bar
    variable contact
    variable rail_half
    variable ring_pitch
    set half [expr {$contact / 2.0}]

    # Contacts sit only at the corners of the inner bar, so a wider ring
    # would break the stated contact pitch
    set span [expr {$x2 - $x1 - $bar}]
    if {$span > $ring_pitch + 1e-6} {
        error [format "ring from %.3f to %.3f has corner contacts %.3f um apart, more than the %.1f um pitch" \
            $x1 $x2 $span $ring_pitch]
    }
    set sign [expr {$far > $rail_y ? 1 : -1}]

    foreach x [list [expr {$x1 + $bar / 2.0}] [expr {$x2 - $bar / 2.0}]] {
        set near [expr {$rail_y + $sign * ($rail_half + 0.30)}]
        cut $type $x $near
        cut $type $x $corner_y
        set ya [expr {$rail_y}]
        set yb [expr {$corner_y + $sign * ($half + 0.05)}]
        rect m1 [fmt [expr {$x - $half}]] [fmt [expr {min($ya, $yb)}]] \
            [fmt [expr {$x + $half}]] [fmt [expr {max($ya, $yb)}]]
    }
}

# Fix the abstract and write every view
proc tilco::finish {dir} {
    variable cell
    variable width
    variable row
    # Supplies come after the signal pins, as on the .subckt line
    variable port_index
    port VDD index [expr {$port_index + 1}]
    port VSS index [expr {$port_index + 2}]

    box 0um 0um [fmt $width]um [fmt $row]um
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite tilco_site
    property LEFsymmetry "X Y"
    select top cell
    set here [pwd]
    cd $dir/mag
    save $cell
    cd $here
    gds write $dir/gds/$cell.gds
    lef write $dir/lef/$cell.lef -nomaster

    # Name the generator at the top of the abstract, and drop the
    # NOWIREEXTENSIONATPIN statement, which LEF 5.6 made obsolete and
    # OpenROAD warns about
    set handle [open $dir/lef/$cell.lef r]
    set text [read $handle]
    close $handle
    set text [regsub -all -line {^\s*NOWIREEXTENSIONATPIN\s+\S+\s*;\s*\n} $text ""]
    set handle [open $dir/lef/$cell.lef w]
    puts $handle "# Generated by Magic from cells/$cell/$cell.tcl and layout/template.tcl"
    puts -nonewline $handle $text
    close $handle
}

# Place named items of given widths side by side from x; returns a
# dictionary of name to {left right}
proc tilco::columns {x items} {
    set placed {}
    foreach {name width} $items {
        dict set placed $name [list $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
    }
    return $placed
}

# Vertical Metal1 wire of the standard width centred on x
proc tilco::m1v {x y1 y2} {
    rect m1 [fmt [expr {$x - 0.08}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {$x + 0.08}]] [fmt [expr {max($y1, $y2)}]]
}

# Via1 on a vertical Metal1 column at (x, y): Metal1 0.21 by 0.29,
# Metal2 0.29 by 0.20 (V1.c, V1.c1, M2.c, M2.c1)
proc tilco::via {x y} {
    rect m1 [fmt [expr {$x - 0.105}]] [fmt [expr {$y - 0.145}]] \
        [fmt [expr {$x + 0.105}]] [fmt [expr {$y + 0.145}]]
    rect m2 [fmt [expr {$x - 0.145}]] [fmt [expr {$y - 0.10}]] \
        [fmt [expr {$x + 0.145}]] [fmt [expr {$y + 0.10}]]
    rect m2c [fmt [expr {$x - 0.10}]] [fmt [expr {$y - 0.10}]] \
        [fmt [expr {$x + 0.10}]] [fmt [expr {$y + 0.10}]]
}

# Horizontal Metal2 wire at y through vias at x1 and x2
proc tilco::m2h {y x1 x2} {
    rect m2 [fmt [expr {min($x1, $x2) - 0.145}]] [fmt [expr {$y - 0.10}]] \
        [fmt [expr {max($x1, $x2) + 0.145}]] [fmt [expr {$y + 0.10}]]
}

# Rail source of the NMOS or PMOS row at x, strapped to its rail
proc tilco::source {row x} {
    variable contact
    variable ncontacts
    variable pcontacts
    set reach [expr {$contact / 2.0 + 0.05}]
    if {$row eq "n"} {
        set y [lindex $ncontacts 0]
        cut ndc $x $y
        m1v $x 0 [expr {$y + $reach}]
    } else {
        lassign [lrange $pcontacts end-1 end] middle upper
        cut_h pdc $x $middle
        cut pdc $x $upper
        m1v $x [expr {$middle - $contact / 2.0}] $tilco::row
    }
}

# Drain contacts of one row at x, under a Metal1 column over the strip
proc tilco::drain {row x} {
    variable contact
    set reach [expr {$contact / 2.0 + 0.05}]
    set rows [set tilco::${row}contacts]
    foreach y $rows { cut ${row}dc $x $y }
    m1v $x [expr {[lindex $rows 0] - $reach}] [expr {[lindex $rows end] + $reach}]
}
