# Critical charge search

namespace eval search {
    # Bisection between 1 fC and Qmax on a logarithmic scale, 10 steps
    variable lower_fc 1.0
    variable upper_fc 1000.0
    variable steps 10

    # Screening ladder: every 128th point of that bisection's grid, so
    # that the bisection inside one rung ends on the same grid after 7 steps
    variable rungs 8
}

proc search::ladder {} {
    variable lower_fc
    variable upper_fc
    variable rungs
    set result {}
    for {set index 0} {$index <= $rungs} {incr index} {
        lappend result [expr {$lower_fc * pow($upper_fc / $lower_fc, double($index) / $rungs)}]
    }
    return $result
}

# Width of the final bracket, as a ratio
proc search::resolution {} {
    variable lower_fc
    variable upper_fc
    variable steps
    return [expr {pow($upper_fc / $lower_fc, 1.0 / (2 ** $steps))}]
}

# Bisect on a logarithmic scale; judge is called as {*}judge state charge
# and returns 1 when the cell survives
proc search::bisect {judge state pass fail} {
    variable steps
    if {!($pass > 0 && $fail > $pass)} {
        error "state $state: bisection needs a passing charge below a failing one, not $pass and $fail fC"
    }
    set limit [expr {[resolution] * (1.0 + 1e-9)}]
    set count 0
    while {$fail / $pass > $limit} {
        if {[incr count] > $steps} {
            error "state $state: bisection did not close in $steps steps"
        }
        set middle [expr {sqrt($pass * $fail)}]
        if {[{*}$judge $state $middle]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return [list $pass $fail]
}

# Critical charge of one node over its hold states. Every state is screened
# up the ladder; the state or states that fail on the lowest rung are
# bisected (with every, all failing states are), and the rest are confirmed
# at the final passing charge. Returns a dictionary with the least
# failing charge (qcrit, empty above Qmax), its state, and the bracket of
# every state.
proc search::node {judge states {every 0}} {
    variable upper_fc
    set ladder [ladder]

    # Screen
    set first {}
    foreach state $states {
        dict set first $state {}
        set index 0
        foreach charge $ladder {
            if {![{*}$judge $state $charge]} {
                if {$index == 0} {
                    error "state $state: the cell fails at the lower bound of [format %g $charge] fC, so no critical charge can be bracketed"
                }
                dict set first $state $index
                break
            }
            incr index
        }
    }

    # Bracket of each state from the screen
    set brackets {}
    set failing {}
    dict for {state index} $first {
        if {$index eq ""} {
            dict set brackets $state [list $upper_fc Inf screened]
        } else {
            dict set brackets $state [list [lindex $ladder $index-1] [lindex $ladder $index] screened]
            lappend failing $state
        }
    }
    if {[llength $failing] == 0} {
        return [dict create qcrit {} pass $upper_fc state {} brackets $brackets]
    }

    # Bisect the lowest, or every failing state
    set lowest [tcl::mathfunc::min {*}[lmap state $failing {dict get $first $state}]]
    set targets {}
    foreach state $failing {
        if {$every || [dict get $first $state] == $lowest} {
            lappend targets $state
        }
    }
    foreach state $targets {
        lassign [dict get $brackets $state] pass fail
        dict set brackets $state [list {*}[bisect $judge $state $pass $fail] bisected]
    }

    # Confirm every other state at the least passing charge, even one that
    # passed a higher rung, because a strike can fail a state in a window
    # of charge; a state that fails there is bisected below it
    set rounds 0
    while 1 {
        set best [least $brackets]
        set pass [lindex [dict get $brackets $best] 0]
        set again 0
        foreach state $states {
            lassign [dict get $brackets $state] low high how
            if {$how eq "bisected" || ($how eq "confirmed" && $low <= $pass)} {
                continue
            }
            if {[{*}$judge $state $pass]} {
                dict set brackets $state [list $pass $high confirmed]
            } else {
                set below [lindex $ladder 0]
                foreach charge $ladder {
                    if {$charge < $pass} {
                        set below $charge
                    }
                }
                dict set brackets $state [list {*}[bisect $judge $state $below $pass] bisected]
                set again 1
            }
        }
        if {!$again || [incr rounds] > [llength $states]} {
            break
        }
    }
    set best [least $brackets]
    lassign [dict get $brackets $best] pass fail
    return [dict create qcrit $fail pass $pass state $best brackets $brackets]
}

# State with the least failing charge, ties to the first state
proc search::least {brackets} {
    set best {}
    dict for {state bracket} $brackets {
        set high [lindex $bracket 1]
        if {$best eq "" || $high < $least} {
            set best $state
            set least $high
        }
    }
    return $best
}

# Plain linear sweep from a passing charge upwards; returns the last
# passing and the first failing charge, or Inf when none fails up to the end
proc search::linear {judge state from to step} {
    if {!($step > 0 && $to >= $from)} {
        error "state $state: a sweep needs a positive step and an end above its start"
    }
    if {![{*}$judge $state $from]} {
        error "state $state: the sweep fails at its first charge [format %g $from] fC"
    }
    set pass $from
    for {set index 1} {1} {incr index} {
        set charge [expr {$from + $index * $step}]
        if {$charge > $to * (1.0 + 1e-9)} {
            return [list $pass Inf]
        }
        if {![{*}$judge $state $charge]} {
            return [list $pass $charge]
        }
        set pass $charge
    }
}
