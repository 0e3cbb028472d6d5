# Cell spec file reader

package require yaml

namespace eval spec {
    variable keys {
        cell function kind inputs outputs storage sensitive pairs rings ties hardened_setup
    }
    variable required {cell function kind inputs outputs storage sensitive pairs rings ties}
    variable kinds {combinational celement latch clockgate clockmux tie tap fill}

    # Parser steps allowed before a file is called garbled, so that a bad
    # file can never hang the build
    variable step_limit 200000
}

# Parse YAML text in a child interpreter under a command-count limit.
# Scalars stay strings, so that node names such as Y or N are not read
# as booleans.
proc spec::parse {path text} {
    variable step_limit
    if {[string first "\t" $text] >= 0} {
        error "$path: garbled YAML: tab character (indent with spaces)"
    }
    set child [interp create]
    try {
        $child eval {package require yaml}
        interp limit $child command -value \
            [expr {[$child eval {info cmdcount}] + $step_limit}]
        if {[catch {$child eval [list yaml::yaml2dict -types {int float} $text]} data]} {
            error "$path: garbled YAML: [lindex [split $data \n] 0]"
        }
    } finally {
        interp delete $child
    }
    return $data
}

proc spec::is_dict {value} {
    return [expr {[string is list $value] && [llength $value] % 2 == 0}]
}

proc spec::names {path key value} {
    if {![string is list $value]} {
        error "$path: $key must be a list of names"
    }
    foreach name $value {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$path: $key holds '$name', which is not a net or instance name"
        }
    }
    return $value
}

# Read and check one spec file; returns a dictionary
proc spec::read {path} {
    variable keys
    variable required
    variable kinds

    if {![file readable $path]} {
        error "$path: no such spec file"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set data [parse $path $text]
    if {![is_dict $data] || [llength $data] == 0} {
        error "$path: garbled YAML: not a mapping of keys"
    }
    dict for {key value} $data {
        if {$key ni $keys} {
            error "$path: unknown key '$key'"
        }
    }
    foreach key $required {
        if {![dict exists $data $key]} {
            error "$path: missing key '$key'"
        }
    }

    set cell [dict get $data cell]
    if {$cell ne [file rootname [file tail $path]]} {
        error "$path: cell '$cell' does not match the file name"
    }
    if {[dict get $data kind] ni $kinds} {
        error "$path: kind '[dict get $data kind]' is not one of $kinds"
    }
    foreach key {inputs outputs storage sensitive ties} {
        names $path $key [dict get $data $key]
    }

    # Ringed nodes: storage nodes, and the sensitive nodes that upset
    # injection finds in a cell without storage
    set ringed [concat [dict get $data storage] [dict get $data sensitive]]

    foreach pair [dict get $data pairs] {
        if {[llength [names $path pairs $pair]] != 2} {
            error "$path: pair '$pair' must name exactly two nodes"
        }
        foreach node $pair {
            if {$node ni [dict get $data storage]} {
                error "$path: pair node $node is not a storage node"
            }
        }
    }

    # Hardened setup of a latch: corner to D edge to lead in ns, with the
    # run that found it
    if {[dict exists $data hardened_setup]} {
        set stated [dict get $data hardened_setup]
        if {[dict get $data kind] ne "latch" || ![is_dict $stated]} {
            error "$path: hardened_setup must map corners to the leads of a latch"
        }
        dict for {corner entry} $stated {
            if {![is_dict $entry] || [lsort [dict keys $entry]] ne {fall rise run}} {
                error "$path: hardened_setup of $corner must give rise, fall and run"
            }
            foreach edge {rise fall} {
                set lead [dict get $entry $edge]
                if {![string is double -strict $lead] || $lead <= 0} {
                    error "$path: hardened_setup of $corner, $edge: '$lead' is not a lead in ns"
                }
            }
        }
    }

    foreach ring [dict get $data rings] {
        if {![is_dict $ring]} {
            error "$path: garbled ring entry '$ring'"
        }
        dict for {key value} $ring {
            if {$key ni {instance tap guards}} {
                error "$path: unknown key '$key' in a ring"
            }
        }
        foreach key {instance tap guards} {
            if {![dict exists $ring $key]} {
                error "$path: ring '$ring' has no $key"
            }
        }
        if {[dict get $ring tap] ni {ptap1 ntap1}} {
            error "$path: ring [dict get $ring instance] has tap '[dict get $ring tap]', not ptap1 or ntap1"
        }
        foreach node [names $path guards [dict get $ring guards]] {
            if {$node ni $ringed} {
                error "$path: ring [dict get $ring instance] guards $node, which is neither a storage nor a sensitive node"
            }
        }
    }
    return $data
}

# Nets and instances of one subcircuit of a CDL netlist
# Text of a netlist file
proc spec::netlist_text {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

proc spec::netlist {path cell} {
    set text [netlist_text $path]

    set inside 0
    set found 0
    set nets {}
    set instances {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            lappend nets {*}[lrange $words 2 end]
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set name [lindex $words 0]
        switch -- [string index $first 0] {
            m { set terminals [lrange $words 1 4] }
            r - c { set terminals [lrange $words 1 2] }
            x { set terminals [lrange $words 1 end-1] }
            default { error "$path: cannot read line '$line'" }
        }
        lappend instances $name [lindex $words [expr {[llength $terminals] + 1}]]
        lappend nets {*}$terminals
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    return [dict create nets [lsort -unique $nets] instances $instances]
}

# Check a spec against its schematic netlist
proc spec::check {path netlist_path} {
    set data [read $path]
    set cell [dict get $data cell]
    set net [netlist $netlist_path $cell]
    set nets [dict get $net nets]
    set instances [dict get $net instances]

    foreach key {inputs outputs storage sensitive} {
        foreach node [dict get $data $key] {
            if {$node ni $nets} {
                error "$path: $key node $node is not a net of $netlist_path"
            }
        }
    }
    set taps {}
    foreach ring [dict get $data rings] {
        lappend taps [dict get $ring instance] [dict get $ring tap]
    }
    foreach tie [dict get $data ties] {
        lappend taps $tie {}
    }
    foreach {name tap} $taps {
        set device R$name
        if {![dict exists $instances $device]} {
            error "$path: ring or tie $name is not an instance of $netlist_path"
        }
        if {$tap ne "" && [dict get $instances $device] ne $tap} {
            error "$path: $name is a [dict get $instances $device] in $netlist_path, not a $tap"
        }
    }
    return $data
}

# Transistors whose source and drain are the two nodes of one declared
# pair, which no layout can hold at the pair spacing; returns one line
# for each
proc spec::pair_channels {spec path} {
    set cell [dict get $spec cell]
    set text [netlist_text $path]
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside || ![regexp {^[mx]} $first] || ![regexp -nocase {(nmos|pmos)} [lindex $words 5]]} {
            continue
        }
        lassign [lrange $words 1 3] drain gate source
        foreach pair [dict get $spec pairs] {
            if {[lsort -nocase [list $drain $source]] eq [lsort -nocase $pair]} {
                lappend found "[lindex $words 0] joins [join $pair { and }] through its channel"
            }
        }
    }
    return $found
}