# Extracted netlist for upset injection

namespace eval cellnet {}

# Read one subcircuit of a flat SPICE netlist: its ports, every net and its
# lines. Net names keep their case; ngspice folds it, so lookups use
# lower case.
proc cellnet::read {path cell} {
    if {![file readable $path]} {
        error "$cell: no netlist $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set ports {}
    set nets {}
    set body {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$found} {
                error "$cell: $path holds the subcircuit twice"
            }
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
            lappend nets {*}$ports
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        lappend body $line
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {[string index $first 0] eq "+"} {
            error "$cell: $path: continuation lines are not read: '$line'"
        }

        # Terminals: words before the first parameter, less the model
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend terminals $word
        }
        switch -- [string index $first 0] {
            x { set terminals [lrange $terminals 0 end-1] }
            m { set terminals [lrange $terminals 0 3] }
            c - r - d - l { set terminals [lrange $terminals 0 1] }
            default { error "$cell: $path: cannot read line '$line'" }
        }
        if {[llength $terminals] < 2} {
            error "$cell: $path: garbled device line '$line'"
        }
        lappend nets {*}$terminals
    }
    if {!$found} {
        error "$cell: $path holds no subcircuit $cell"
    }
    if {$inside} {
        error "$cell: $path: subcircuit $cell has no .ends"
    }
    if {[llength $body] == 0} {
        error "$cell: $path: subcircuit $cell is empty"
    }

    # Unique nets, first spelling kept
    set seen {}
    set unique {}
    foreach net $nets {
        set key [string tolower $net]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend unique $net
        }
    }
    return [dict create cell $cell ports $ports nets $unique body $body]
}

# Find a net by name in any case; returns the netlist's spelling
proc cellnet::find {netlist name} {
    foreach net [dict get $netlist nets] {
        if {[string equal -nocase $net $name]} {
            return $net
        }
    }
    error "[dict get $netlist cell]: no net $name in the netlist"
}

# Write the subcircuit again with every inner net made a port, so that a
# bench can strike and probe it from the top level
proc cellnet::expose {netlist path} {
    set ports [dict get $netlist ports]
    set inner {}
    foreach net [dict get $netlist nets] {
        if {[lsearch -nocase -exact $ports $net] < 0} {
            lappend inner $net
        }
    }
    set handle [open $path w]
    puts $handle "* [dict get $netlist cell] with its inner nets as ports"
    puts $handle ".subckt [dict get $netlist cell] [join [concat $ports $inner]]"
    foreach line [dict get $netlist body] {
        puts $handle $line
    }
    puts $handle ".ends"
    close $handle
    return [concat $ports $inner]
}
