# Fixed placement in exactly filled rows

namespace eval rows {}

# Instances of a structural Verilog module, in the order of the file, as
# a list of {instance cell}
proc rows::instances {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set found {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [regsub {//.*} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^module\s} $line]} {
            set inside 1
            continue
        }
        if {$line eq "endmodule"} {
            set inside 0
            continue
        }
        if {!$inside || [regexp {^(input|output|inout|wire)\s} $line]} continue
        if {![regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(.*\);$} $line -> cell name]} {
            error "$path: cannot read '$line'"
        }
        lappend found [list $name $cell]
    }
    if {[llength $found] == 0} {
        error "$path: no instances"
    }
    return $found
}

# Widths in sites of every macro of some LEF files
proc rows::widths {paths site_nm} {
    set widths {}
    foreach path $paths {
        dict for {macro data} [pin_access::read_lef $path] {
            set width [lindex [dict get $data size] 0]
            if {$width eq "" || $width % $site_nm != 0} {
                error "$path: $macro is not a whole number of $site_nm nm sites wide"
            }
            dict set widths $macro [expr {$width / $site_nm}]
        }
    }
    return $widths
}

# Fill rows of row_sites sites with the instances in their order; each
# row must end exactly at its last site, because a gap of two sites or
# more leaves NWell spacing under NW.b. Returns one list a row of
# {instance cell site}.
proc rows::fill {instances widths row_sites} {
    set rows {}
    set row {}
    set used 0
    foreach entry $instances {
        lassign $entry name cell
        if {![dict exists $widths $cell]} {
            error "instance $name: cell $cell is in no LEF file"
        }
        set width [dict get $widths $cell]
        if {$used + $width > $row_sites} {
            error "row [llength $rows] cannot be filled exactly: $used of $row_sites sites are used, and $name ($cell, $width sites) does not fit"
        }
        lappend row [list $name $cell $used]
        incr used $width
        if {$used == $row_sites} {
            lappend rows $row
            set row {}
            set used 0
        }
    }
    if {$used > 0} {
        error "row [llength $rows] cannot be filled exactly: the last instances use $used of $row_sites sites"
    }
    return $rows
}
