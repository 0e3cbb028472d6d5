# Corners of the specification

namespace eval corners {
    variable limits signoff/tilco.limits.toml
}

# Corners of the limits file: name, process, supply and temperature
proc corners::read {{path ""}} {
    if {$path eq ""} {
        set path $corners::limits
    }
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set result {}
    foreach match [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set block [string range $text [lindex $match 1]+1 end]
        set next [string first "\[" $block]
        if {$next >= 0} {
            set block [string range $block 0 $next-1]
        }
        set values {}
        foreach key {name process vdd temp} {
            if {![regexp "(?n)^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                error "$path: a corner without $key"
            }
            dict set values $key $value
        }
        lappend result $values
    }
    if {![llength $result]} {
        error "$path: no corner"
    }
    return $result
}

# Model header of a corner for the decks
proc corners::header {corner dir} {
    global env
    set process [dict get {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs} [dict get $corner process]]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set path [file join $dir header.spice]
    set handle [open $path w]
    puts $handle ".lib $models $process\n.temp [dict get $corner temp]"
    close $handle
    return $path
}

# Text of the kit's Liberty at a corner
proc corners::kit_liberty {corner} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_[dict get $corner name].lib]
    if {![file readable $path]} {
        error "no kit Liberty $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [list $path $text]
}

# Constraint grid of the kit's Liberty at a corner: the 4 by 4 template
# and the pulse-width template
proc corners::constraint_grid {corner} {
    lassign [corners::kit_liberty $corner] path text
    if {![regexp {lu_table_template \(CONSTRAINT_4x4\) \{[^\}]*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)} \
            $text -> first second]} {
        error "$path has no CONSTRAINT_4x4 template"
    }
    if {![regexp {lu_table_template \(mpw_CONSTRAINT_4x4\) \{[^\}]*index_1 \("([^"]+)"\)} $text -> width]} {
        error "$path has no mpw_CONSTRAINT_4x4 template"
    }
    set grids {}
    foreach name {first second width} {
        set values [split [string map {" " ""} [set $name]] ,]
        if {[llength $values] != 4} {
            error "$path: a constraint template is not 4 points long"
        }
        lappend grids $values
    }
    return $grids
}
