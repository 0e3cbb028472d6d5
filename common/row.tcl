# Row template table reader

namespace eval row {
    variable path [file join [file dirname [file normalize [info script]]] row.txt]
}

# Read the table; returns a dictionary of name to its values and section
proc row::read {{path ""}} {
    if {$path eq ""} {
        set path $row::path
    }
    if {![file readable $path]} {
        error "no row table $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set values {}
        set rest [lrange $words 1 end]
        while {[llength $rest] && [string is double -strict [lindex $rest 0]]} {
            set rest [lassign $rest value]
            lappend values $value
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![llength $values] || ![llength $rest]} {
            error "$path:$number: cannot read '$line' (name, values, section)"
        }
        if {[dict exists $table $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set table $name [dict create values $values section [join $rest]]
    }
    if {![dict size $table]} {
        error "$path: no figure"
    }
    return $table
}

# Value of one figure: a number, or a list where the table gives several
proc row::get {table name} {
    if {![dict exists $table $name]} {
        error "the row table has no $name"
    }
    set values [dict get $table $name values]
    return [expr {[llength $values] == 1 ? [lindex $values 0] : $values}]
}

# Set every figure as a variable of a namespace
proc row::define {space {path ""}} {
    set table [read $path]
    dict for {name entry} $table {
        namespace eval ::[string trimleft $space :] [list variable $name [get $table $name]]
    }
    return $table
}
