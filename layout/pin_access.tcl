# Router access to the pins of a LEF abstract

source [file join [file dirname [file normalize [info script]]] .. common row.tcl]

# Template tracks and the Via1 landing, in nm
namespace eval pin_access {
    set template [row::read]
    variable column_pitch [expr {round([row::get $template site] * 1000)}]
    variable column_offset [expr {$column_pitch / 2}]
    variable line_pitch [expr {round([row::get $template track] * 1000)}]
    lassign [row::get $template landing] along across
    variable landing_half_x [expr {round($along * 500)}]
    variable landing_half_y [expr {round($across * 500)}]
    variable clearance [expr {round([row::get $template pin_clearance] * 1000)}]
    unset template along across
}

proc pin_access::nm {path value} {
    if {![string is double -strict $value]} {
        error "$path: '$value' is not a number"
    }
    return [expr {round($value * 1000)}]
}

# Metal1 rectangles of every pin and of the obstructions, in nm
proc pin_access::read_lef {path} {
    if {![file readable $path]} {
        error "$path: no such LEF file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set macros {}
    set closed {}
    set macro ""
    set pin ""
    set layer ""
    set section ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*} $line ""]]
        if {[llength $words] == 0} continue
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro size {}
                dict set macros $macro pins {}
                dict set macros $macro obs {}
            }
            SIZE {
                if {$macro eq ""} continue
                if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                    error "$path: cannot read '[string trim $line]'"
                }
                dict set macros $macro size [list [nm $path [lindex $words 1]] [nm $path [lindex $words 3]]]
            }
            PIN {
                set pin [lindex $words 1]
                set section pin
                dict set macros $macro pins $pin [dict create use SIGNAL rects {}]
            }
            USE {
                if {$section eq "pin"} {
                    dict set macros $macro pins $pin use [lindex $words 1]
                }
            }
            OBS { set section obs }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$macro eq "" || $section eq ""} {
                    error "$path: RECT outside a PIN or OBS"
                }
                if {[llength $words] != 5} {
                    error "$path: cannot read '[string trim $line]'"
                }
                if {$layer ne "Metal1"} continue
                set rect {}
                foreach value [lrange $words 1 4] { lappend rect [nm $path $value] }
                if {$section eq "pin"} {
                    dict with macros $macro pins $pin { lappend rects $rect }
                } else {
                    dict with macros $macro { lappend obs $rect }
                }
            }
            END {
                if {[lindex $words 1] eq $pin && $pin ne ""} {
                    set section ""
                    set pin ""
                } elseif {[lindex $words 1] eq "$macro" && $macro ne ""} {
                    lappend closed $macro
                    set macro ""
                    set section ""
                }
            }
        }
    }
    if {[dict size $macros] == 0} {
        error "$path: no MACRO"
    }
    dict for {name macro} $macros {
        if {$name ni $closed} {
            error "$path: MACRO $name has no END"
        }
        if {[dict get $macro size] eq ""} {
            error "$path: MACRO $name has no SIZE"
        }
    }
    return $macros
}

# True if the union of rects covers the box
proc pin_access::covers {rects box} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    set clipped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 >= $x2 || $y1 >= $y2} continue
        lappend clipped [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} { return 0 }
        }
    }
    return 1
}

proc pin_access::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# Crossings of one pin that hold a full landing clear of other Metal1
proc pin_access::crossings {macro pin} {
    variable column_offset
    variable column_pitch
    variable line_pitch
    variable landing_half_x
    variable landing_half_y
    variable clearance

    lassign [dict get $macro size] width height
    set own [dict get $macro pins $pin rects]
    set others [dict get $macro obs]
    dict for {name other} [dict get $macro pins] {
        if {$name ne $pin} { lappend others {*}[dict get $other rects] }
    }

    set found {}
    for {set x $column_offset} {$x < $width} {incr x $column_pitch} {
        for {set y 0} {$y <= $height} {incr y $line_pitch} {
            set box [list [expr {$x - $landing_half_x}] [expr {$y - $landing_half_y}] \
                [expr {$x + $landing_half_x}] [expr {$y + $landing_half_y}]]
            if {![covers $own $box]} continue
            set clear 1
            foreach rect $others {
                if {[distance $box $rect] < $clearance} {
                    set clear 0
                    break
                }
            }
            if {$clear} { lappend found [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]] }
        }
    }
    return $found
}

# Check every signal pin of every macro; returns {macro pin crossings ...}
# and raises an error that names each pin without access
proc pin_access::check {path} {
    set report {}
    set faults {}
    dict for {name macro} [read_lef $path] {
        dict for {pin data} [dict get $macro pins] {
            if {[dict get $data use] in {POWER GROUND}} continue
            if {[llength [dict get $data rects]] == 0} {
                lappend faults "$name/$pin has no Metal1"
                continue
            }
            set found [crossings $macro $pin]
            lappend report $name $pin $found
            if {[llength $found] == 0} {
                lappend faults "$name/$pin holds no Via1 landing on a track crossing"
            }
        }
    }
    if {[llength $faults] > 0} {
        error "$path: [join $faults {; }]"
    }
    return $report
}
