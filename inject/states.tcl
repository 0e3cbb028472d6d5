# Hold states of a storage cell

namespace eval states {
    # Write phase in ns: inputs start at their write levels, the closing
    # input ramps at close_ns, a latch's D moves to its hold level at
    # data_ns, and hold starts at hold_ns
    variable ramp_ns 0.05
    variable close_ns 1.0
    variable data_ns 2.0
    variable hold_ns 3.0
}

# One state: its name, stored value, output, write waveforms and hold levels
proc states::make {name stored output write} {
    variable ramp_ns
    set waves {}
    set hold {}
    dict for {port points} $write {
        set wave {}
        set level [lindex $points 0]
        lappend wave 0 $level
        foreach {time next} [lrange $points 1 end] {
            lappend wave $time $level [expr {$time + $ramp_ns}] $next
            set level $next
        }
        dict set waves $port $wave
        dict set hold $port $level
    }
    return [dict create name $name stored $stored output $output \
        write $waves hold $hold]
}

# Every hold state of a cell, from its spec file
proc states::of {spec} {
    variable close_ns
    variable data_ns
    set cell [dict get $spec cell]
    set kind [dict get $spec kind]
    set inputs [dict get $spec inputs]
    set outputs [dict get $spec outputs]
    set result {}
    switch -- $kind {
        latch {
            if {$inputs ne {D GATE} || $outputs ne {Q}} {
                error "$cell: a latch needs inputs D GATE and output Q, not $inputs and $outputs"
            }

            # Store v with GATE high, close, then move D to its hold level
            foreach stored {0 1} {
                foreach data {0 1} {
                    lappend result [make "Q$stored D$data" $stored Q [dict create \
                        GATE [list 1 $close_ns 0] \
                        D [list $stored $data_ns $data]]]
                }
            }
        }
        celement {
            if {[llength $inputs] != 2 || [llength $outputs] != 1} {
                error "$cell: a C-element needs two inputs and one output"
            }
            lassign $inputs first second
            set output [lindex $outputs 0]

            # Both inputs at the stored value, then one moves away
            foreach stored {0 1} {
                foreach level {0 1} {
                    set other [expr {1 - $level}]
                    lappend result [make "$output$stored $first$level $second$other" \
                        $stored $output [dict create \
                        $first [list $stored $close_ns $level] \
                        $second [list $stored $close_ns $other]]]
                }
            }
        }
        default {
            error "$cell: no hold states are defined for kind $kind"
        }
    }
    return $result
}
