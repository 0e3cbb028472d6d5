# Double-node strikes on the declared pairs of one cell

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Pair charge of a corner from the committed file that make compare writes
proc pair_charge {path corner} {
    if {![file readable $path]} {
        error "no pair charge file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "$path: cannot read line '$line'"
        }
        if {[lindex $line 0] eq $corner} {
            return [lindex $line 3]
        }
    }
    error "$path holds no pair charge for corner '$corner'"
}

# Figures of one pair over its states: each holds only if it holds in
# every state
proc pair_figures {outcomes} {
    if {![dict size $outcomes]} {
        error "a pair has no hold state"
    }
    set result [dict create recovered 1 correct 1 tolerated 1]
    dict for {name outcome} $outcomes {
        foreach figure {recovered correct tolerated} {
            if {![dict get $outcome $figure]} {
                dict set result $figure 0
            }
        }
    }
    return $result
}

# Pair charge of the bench: the -charge option, else the corner's line of
# the pair charge file
proc bench_charge {options} {
    global inject_dir
    set charge [dict get $options charge]
    if {$charge eq ""} {
        set charge [pair_charge [file join $inject_dir qpair.txt] [dict get $options corner]]
    }
    if {![string is double -strict $charge] || $charge <= 0} {
        error "[dict get $options cell]: pair charge '$charge' is not a charge in fC"
    }
    return $charge
}

# Strike one pair in every state, with the recovery of each run; a figure
# holds only if it holds in every state, and a pair that misses in any
# state gives no recovery time
proc pair_task {context controls pair charge} {
    set cell [dict get $context cell]
    set targets [lmap node $pair {cellnet::find [dict get $context netlist] $node}]
    set folder [file join [dict get $context dir] runs [join $targets _]]
    set session [bench::open_struck $context $targets $folder]
    set outcomes {}
    set records {}
    try {
        foreach state [dict get $context states] {
            set name [dict get $state name]
            if {[catch {bench::strike $context session $controls $state $charge 1} run]} {
                error "$cell: pair [join $pair ,], state $name: $run"
            }
            set outcome [bench::outcome $context $controls $state $run]
            dict set outcomes $name $outcome
            lappend records [recovery::record $targets $name $outcome $run]
        }
    } finally {
        spice::stop [dict get $session channel]
    }
    set result [dict merge [dict create pair $pair states $outcomes] [pair_figures $outcomes]]
    if {![dict get $result recovered]} {
        set records [lmap record $records {dict set record counted 0}]
    }
    dict set result records $records
    puts [format "pair <%s>: %s, %s, %s" [join $pair ", "] \
        [expr {[dict get $result recovered] ? "recovered" : "not recovered"}] \
        [expr {[dict get $result correct] ? "output correct" : "output wrong"}] \
        [expr {[dict get $result tolerated] ? "tolerated" : "not tolerated"}]]
    return $result
}

proc pairs_main {arguments} {
    set options [bench::options pairs.tcl $arguments]
    set context [bench::setup $options]
    set cell [dict get $context cell]
    set started [clock milliseconds]

    set pairs [dict get $context spec pairs]
    if {![llength $pairs]} {
        error "$cell: the spec file declares no pair"
    }
    set charge [bench_charge $options]
    puts "$cell at [dict get $options corner]: [llength $pairs] declared pairs at $charge fC a node, [llength [dict get $context states]] hold states"

    set controls [bench::controls $context]
    set tasks [lmap pair $pairs {list pair_task $context $controls $pair $charge}]
    set results [pool::run $tasks [dict get $options jobs]]

    # Table of every pair and state
    set table [file join [dict get $context dir] pairs.csv]
    set handle [open $table w]
    puts $handle "pair,state,recovered,output_correct,tolerated"
    foreach result $results {
        dict for {state outcome} [dict get $result states] {
            puts $handle [format "%s,%s,%d,%d,%d" [join [dict get $result pair] " "] $state \
                [dict get $outcome recovered] [dict get $outcome correct] [dict get $outcome tolerated]]
        }
    }
    close $handle
    puts "per-pair table in $table"

    # Figures and misses
    set total [llength $results]
    puts [format "qpair_fc = %.4g" $charge]
    puts "pairs = $total"
    foreach {figure label} {recovered "not recovered" correct "output wrong at hold end" tolerated "not tolerated"} {
        set misses {}
        foreach result $results {
            if {![dict get $result $figure]} {
                lappend misses "<[join [dict get $result pair] ,]>"
            }
        }
        set name [expr {$figure eq "correct" ? "output_correct" : $figure}]
        puts [format "%s_pct = %.1f" $name [expr {100.0 * ($total - [llength $misses]) / $total}]]
        if {[llength $misses]} {
            puts "$label: [join $misses]"
        }
    }

    # Recovery of the declared pairs that recover
    set records [concat {*}[lmap result $results {dict get $result records}]]
    recovery::table [file join [dict get $context dir] recovery.csv] $records
    recovery::report $records $charge

    # Pairs outside the spec file, reported and never counted
    set extra [lmap pair [dict get $options extra] {split $pair :}]
    if {[llength $extra]} {
        set tasks [lmap pair $extra {list pair_task $context $controls $pair $charge}]
        set lost 0
        foreach result [pool::run $tasks [dict get $options jobs]] {
            if {![dict get $result recovered]} {
                incr lost
                set failed {}
                dict for {state outcome} [dict get $result states] {
                    if {![dict get $outcome recovered]} {
                        lappend failed $state
                    }
                }
                puts "undeclared pair <[join [dict get $result pair] {, }]> not recovered in [join $failed {, }]"
            }
        }
        puts "undeclared_pairs = [llength $extra]"
        puts "undeclared_lost = $lost"
    }
    bench::closing $started
}

pool::as_script [info script] {pairs_main $argv}
