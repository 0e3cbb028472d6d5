# DICE write-path study cases

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases dice]
cd $root
set scratch [file join $root build tests dice_cases]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Size in um from a SPICE value such as 0.74u or 740.00n
proc microns {value} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} $value -> number suffix]
            || ![string is double -strict $number]} {
        error "'$value' is not a size"
    }
    set scale [dict get {"" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3} [string tolower $suffix]]
    return [format %.6g [expr {$number * $scale}]]
}

# MOS devices of one subcircuit, each a dictionary of name, drain, gate,
# source, bulk, model, w, l and ng; the tap resistors are left out, and
# any other line stops the reader
proc devices {path cell} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set inside 0
    set found 0
    set result {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "r" && [regexp {\m[np]tap1\M} $line]} {
            continue
        }
        set nets [lsearch -all -inline -not -glob $words *=*]
        if {[string index $first 0] ni {x m} || [llength $nets] != 6
                || ![regexp {^sg13_lv_[np]mos$} [lindex $nets 5]]} {
            error "$path: cannot read device line '$line'"
        }
        lassign $nets name drain gate source bulk model
        set device [dict create name $name drain $drain gate $gate source $source bulk $bulk \
            model $model kind [string index $model end-3] ng 1]
        foreach word [lsearch -all -inline -glob $words *=*] {
            lassign [split $word =] key value
            switch -- $key {
                w - l { dict set device $key [microns $value] }
                ng { dict set device ng $value }
            }
        }
        if {![dict exists $device w] || ![dict exists $device l]} {
            error "$path: device line '$line' has no w or l"
        }
        lappend result $device
    }
    if {!$found} {
        error "$path holds no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    return $result
}

# Devices as sorted lines of terminals, model and sizes, without names
proc device_lines {path cell} {
    set lines {}
    foreach device [devices $path $cell] {
        dict with device {
            lappend lines [format "%s %s %s %s %s w=%s l=%s ng=%s" \
                $drain $gate $source $bulk $model $w $l $ng]
        }
    }
    return [lsort $lines]
}

# Lines of one list missing from the other, in both directions
proc difference {first second} {
    set result {}
    foreach line $first {
        if {$line ni $second} {
            lappend result "only in the first: $line"
        }
    }
    foreach line $second {
        if {$line ni $first} {
            lappend result "only in the second: $line"
        }
    }
    return $result
}

# Ports of one subcircuit
proc ports {path cell} {
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$path holds no subcircuit $cell"
}

# Inverters as output to input: a net whose drain and source terminals
# are exactly one NMOS to VSS and one PMOS to VDD on one gate
proc inverters {devices} {
    set touching {}
    foreach device $devices {
        foreach end {drain source} {
            dict lappend touching [dict get $device $end] $device
        }
    }
    set result {}
    dict for {net found} $touching {
        if {$net in {VDD VSS} || [llength $found] != 2} {
            continue
        }
        lassign $found first second
        if {[dict get $first gate] ne [dict get $second gate]} {
            continue
        }
        set kinds {}
        foreach device $found {
            dict lappend kinds [dict get $device kind] [list [dict get $device drain] [dict get $device source]]
        }
        if {[dict exists $kinds n] && [dict exists $kinds p]
                && [lsort [lindex [dict get $kinds n] 0]] eq [lsort [list $net VSS]]
                && [lsort [lindex [dict get $kinds p] 0]] eq [lsort [list $net VDD]]} {
            dict set result $net [dict get $first gate]
        }
    }
    return $result
}

# Nets that follow a root through inverters, with their level while the
# root is high
proc followers {devices root} {
    set levels [dict create $root 1]
    set inverters [inverters $devices]
    set grew 1
    while {$grew} {
        set grew 0
        dict for {output input} $inverters {
            if {[dict exists $levels $input] && ![dict exists $levels $output]} {
                dict set levels $output [expr {1 - [dict get $levels $input]}]
                set grew 1
            }
        }
    }
    return $levels
}

# Channel-connected groups: nets joined through drains and sources, apart
# from the supplies and the ports; returns net to group
proc groups {devices ports} {
    set group {}
    foreach device $devices {
        foreach end {drain source} {
            set net [dict get $device $end]
            if {$net ni $ports && ![dict exists $group $net]} {
                dict set group $net $net
            }
        }
    }
    foreach device $devices {
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain in $ports || $source in $ports} {
            continue
        }
        dict set group [group_root $group $drain] [group_root $group $source]
    }
    set result {}
    foreach net [dict keys $group] {
        dict set result $net [group_root $group $net]
    }
    return $result
}

proc group_root {group net} {
    while {[dict get $group $net] ne $net} {
        set net [dict get $group $net]
    }
    return $net
}

# Paths from a net to a supply or to D through drains and sources, each
# a list of devices; other ports and the nets in stop end a path that
# leads nowhere
proc paths {devices from stop {visited {}}} {
    set result {}
    lappend visited $from
    foreach device $devices {
        foreach {here there} {drain source source drain} {
            if {[dict get $device $here] ne $from} {
                continue
            }
            set next [dict get $device $there]
            if {$next in {VDD VSS D}} {
                lappend result [list $device]
            } elseif {$next ni $stop && $next ni $visited} {
                foreach path [paths $devices $next $stop $visited] {
                    lappend result [linsert $path 0 $device]
                }
            }
        }
    }
    return $result
}

# A device that a clock level holds off
proc held_off {device levels} {
    set gate [dict get $device gate]
    if {![dict exists $levels $gate]} {
        return 0
    }
    set on [expr {[dict get $device kind] eq "n" ? 1 : 0}]
    return [expr {[dict get $levels $gate] != $on}]
}

# Problems of a contention-free write, as lines; none means it passes.
# D must drive only gates, GATE only the inputs of clock-copy inverters,
# no one internal net may enable the write of more than one storage
# node, and every path to a supply from a written node must be held off
# by the clock: a restoring path while GATE is high, a write path while
# it is low.
proc write_problems {path cell storage} {
    set devices [devices $path $cell]
    set ports [ports $path $cell]
    set problems {}

    # Pins on gates only
    foreach device $devices {
        foreach end {drain source bulk} {
            if {[dict get $device $end] in {D GATE}} {
                lappend problems "[dict get $device name]: [dict get $device $end] on its $end"
            }
        }
    }
    if {![llength [lsearch -all -exact [lmap device $devices {dict get $device gate}] D]]} {
        lappend problems "D drives no gate"
    }

    # GATE into clock-copy inverters only
    set inverters [inverters $devices]
    foreach device $devices {
        if {[dict get $device gate] ne "GATE"} {
            continue
        }
        set output [dict get $device drain]
        if {![dict exists $inverters $output] || [dict get $inverters $output] ne "GATE"} {
            lappend problems "[dict get $device name]: GATE on a device that is not half of an inverter of GATE"
        } elseif {$output in $storage || $output in $ports} {
            lappend problems "[dict get $device name]: GATE inverted into $output, which is not a clock copy"
        }
    }

    # One storage node a group and a net
    set clock [followers $devices GATE]
    set data [followers $devices D]
    set group [groups $devices $ports]
    set held {}
    foreach node $storage {
        if {![dict exists $group $node]} {
            lappend problems "$node is on no drain or source"
            continue
        }
        dict lappend held [dict get $group $node] $node
    }
    dict for {root nodes} $held {
        if {[llength $nodes] > 1} {
            lappend problems "[join $nodes { and }] share one channel-connected group"
        }
    }
    set enabled {}
    foreach device $devices {
        set gate [dict get $device gate]
        set ends [lmap end {drain source} {
            expr {[dict exists $group [dict get $device $end]] ? [dict get $device $end] : [continue]}
        }]
        if {$gate in $storage || $gate in $ports || ![llength $ends]} {
            continue
        }
        set root [dict get $group [lindex $ends 0]]
        if {![dict exists $held $root]} {
            continue
        }
        foreach node [dict get $held $root] {
            if {![dict exists $enabled $gate] || $node ni [dict get $enabled $gate]} {
                dict lappend enabled $gate $node
            }
        }
    }
    dict for {net nodes} $enabled {
        if {[llength $nodes] > 1} {
            lappend problems "$net gates the devices of [join [lsort $nodes] { and }]"
        }
    }

    # Restoring paths off while GATE is high, write paths off while low
    set low [dict map {net level} $clock {expr {1 - $level}}]
    foreach node $storage {
        set routes {}
        set written 0
        foreach route [paths $devices $node [concat $ports $storage]] {
            set writes 0
            foreach device $route {
                if {[dict exists $data [dict get $device gate]] || "D" in [dict values $device]} {
                    set writes 1
                }
            }
            lappend routes $route $writes
            set written [expr {$written || $writes}]
        }
        if {!$written} {
            continue
        }
        foreach {route writes} $routes {
            set levels [expr {$writes ? $low : $clock}]
            set off 0
            foreach device $route {
                if {[held_off $device $levels]} {
                    set off 1
                }
            }
            if {$off} {
                continue
            }
            set names [join [lmap device $route {dict get $device name}] ,]
            if {$writes} {
                lappend problems "$node: write path $names is not held off while GATE is low"
            } else {
                lappend problems "$node: restoring path $names is not held off while GATE is high"
            }
        }
    }
    return $problems
}

# Storage nodes of a variant from its spec file
proc storage {name} {
    global cases
    return [dict get [spec::read [file join $cases $name.yaml]] storage]
}

# A copy of dice_clocked with each pattern replaced exactly once
proc broken {name changes} {
    global cases scratch
    set text [slurp [file join $cases dice_clocked.spice]]
    foreach {pattern replacement} $changes {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "pattern '$pattern' does not match exactly one line of dice_clocked.spice"
        }
    }
    return [spill [file join $scratch $name.spice] $text]
}

source [file join $root common spec.tcl]

test dice-variants-fresh "the committed variants are those that their generator writes" -body {
    set dir [file join $scratch fresh]
    file mkdir $dir
    file copy -force [file join $cases variants.tcl] $dir
    exec tclsh [file join $dir variants.tcl]
    set stale {}
    foreach path [glob -directory $dir *.spice *.yaml] {
        set committed [file join $cases [file tail $path]]
        if {![file exists $committed] || [slurp $committed] ne [slurp $path]} {
            lappend stale [file tail $path]
        }
    }
    foreach path [glob -directory $cases *.spice *.yaml] {
        if {![file exists [file join $dir [file tail $path]]]} {
            lappend stale [file tail $path]
        }
    }
    lsort $stale
} -result {}

test dice-contention-is-cell "dice_contention holds exactly the devices of the cell's CDL" -body {
    set cell [device_lines views/cdl/tilco_dicelatch_1.cdl tilco_dicelatch_1]
    set case [device_lines [file join $cases dice_contention.spice] dice_contention]
    list [llength $cell] [expr {$cell eq $case}] [difference $cell $case] \
        [llength [lsearch -all $case "* sg13_lv_pmos w=3.36 l=0.13 ng=3"]]
} -result {24 1 {} 2}

test dice-contention-extra-device "a device missing from either list shows, in both orders" -body {
    set cell [device_lines views/cdl/tilco_dicelatch_1.cdl tilco_dicelatch_1]
    set short [lrange $cell 1 end]
    list [difference $cell $short] [difference $short $cell]
} -match glob -result {{{only in the first: *}} {{only in the second: *}}}

test dice-contention-fingers "a finger count that differs makes the device lists differ" -body {
    set text [slurp [file join $cases dice_contention.spice]]
    regsub {w=3.36u l=0.13u ng=3} $text {w=3.36u l=0.13u ng=1} text
    set path [spill [file join $scratch dice_contention.spice] $text]
    expr {[device_lines $path dice_contention] eq [device_lines views/cdl/tilco_dicelatch_1.cdl tilco_dicelatch_1]}
} -result 0

test dice-free-structure "every contention-free variant passes the write rules" -body {
    set names [lsort [lmap path [glob -directory $cases dice_clocked*.spice] {file rootname [file tail $path]}]]
    set failing {}
    foreach name $names {
        set problems [write_problems [file join $cases $name.spice] $name [storage $name]]
        puts "$name: [llength $problems] problems"
        if {[llength $problems]} {
            lappend failing $name $problems
        }
    }
    list [expr {[llength $names] > 0}] $failing
} -result {1 {}}

test dice-contention-fails-rules "the contention circuit breaks every write rule" -body {
    set problems [write_problems [file join $cases dice_contention.spice] dice_contention [storage dice_contention]]
    lmap pattern {"*D on its source" "*GATE on a device that is not half of an inverter of GATE"
            "X1 and X3 share one channel-connected group" "ckb0 gates the devices of X0 and X1 and X3"
            "X0: restoring path * is not held off while GATE is high"} {
        llength [lsearch -all -glob $problems $pattern]
    }
} -result {4 4 1 1 2}

test dice-broken-d "a broken copy with D on a source fails" -body {
    set path [broken dice_broken_d {{^\.ends} "XM99 X1 ck1b D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends"}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -result {{XM99: D on its source}}

test dice-broken-gate "a broken copy with GATE on a write device fails" -body {
    set path [broken dice_broken_gate {{^(XM\d+) X1 ck1b w1n} {\1 X1 GATE w1n}}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -match glob -result {{XM11: GATE on a device that is not half of an inverter of GATE}}

test dice-broken-shared "a broken copy with one clock copy for the writes of X1 and X3 fails" -body {
    set path [broken dice_broken_shared {{^(XM\d+) X3 ck3b w3n} {\1 X3 ck1b w3n}}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -result {{ck1b gates the devices of X1 and X3}}

test dice-broken-restore "a broken copy whose restoring NMOS of X1 is on while GATE is high fails" -body {
    set path [broken dice_broken_restore {{^(XM\d+) X1 ck1c r1n} {\1 X1 ck1b r1n}}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -result {{X1: restoring path XM15,XM16 is not held off while GATE is high}}

test dice-broken-write "a broken copy whose write NMOS of X3 is on while GATE is low fails" -body {
    set path [broken dice_broken_write {{^(XM\d+) X3 ck3b w3n} {\1 X3 ck3c w3n}}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -result {{X3: write path XM27,XM28 is not held off while GATE is low}}

test dice-missing-netlist "a missing netlist stops the rules" -body {
    write_problems [file join $scratch absent.spice] dice_clocked {X0 X1 X2 X3}
} -returnCodes error -match glob -result "no netlist *absent.spice"

test dice-garbled-line "a device line that cannot be read stops the rules" -body {
    set path [broken dice_garbled {{^(XM\d+ X1 ck1b w1n) VSS sg13_lv_nmos} {\1 sg13_lv_nmos}}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -returnCodes error -match glob -result "*cannot read device line 'XM11 X1 ck1b w1n sg13_lv_nmos*"

test dice-garbled-size "a width that is not a size stops the rules" -body {
    set path [broken dice_garbled_size {{^(XM\d+ X1 ck1b w1n VSS sg13_lv_nmos) w=0.74u} {\1 w=wide}}]
    write_problems $path dice_clocked {X0 X1 X2 X3}
} -returnCodes error -result "'wide' is not a size"

test dice-missing-subcircuit "a netlist without the subcircuit stops the rules" -body {
    write_problems [file join $cases dice_clocked.spice] dice_clocked_1 {X0 X1 X2 X3}
} -returnCodes error -match glob -result "*holds no subcircuit dice_clocked_1"

test dice-missing-node "a storage node on no drain or source fails" -body {
    write_problems [file join $cases dice_clocked.spice] dice_clocked {X0 X1 X2 X3 X4}
} -result {{X4 is on no drain or source}}

test dice-garbled-spec "a garbled spec file stops the structure test" -body {
    spec::read [spill [file join $scratch dice_garbled.yaml] "cell: dice_garbled\nstorage: \[X0, X1"]
} -returnCodes error -match glob -result "*dice_garbled.yaml*"

cleanupTests
