# Recovery time of struck runs

namespace eval recovery {
    # Nets alone finished and to run, for the progress lines
    variable finished 0
    variable total 0
}

# Band of a judged net around its right value, in V
proc recovery::band {right vdd} {
    set level [expr {$right * $vdd}]
    set margin [expr {$bench::limit * $vdd}]
    return [list [expr {$level - $margin}] [expr {$level + $margin}]]
}

# Recovery of every net in the transient that the session holds, counted
# from from_ns: 0 for a net that stays in its band after from_ns, else its
# last crossing of the band edge it passed. A net that ends outside its band
# is open and gets no time, and then no crossing is measured.
proc recovery::measure {channel nets right vdd from_ns to_ns} {
    set commands {}
    set index 0
    foreach net $nets {
        incr index
        lappend commands \
            [format "meas tran tb_rmax%d max v(%s) from=%.6fn to=%.6fn" $index $net $from_ns $to_ns] \
            [format "meas tran tb_rmin%d min v(%s) from=%.6fn to=%.6fn" $index $net $from_ns $to_ns] \
            [format "meas tran tb_rend%d find v(%s) at=%.6fn" $index $net $to_ns]
    }
    set values [spice::values [spice::send $channel [join $commands \n]]]

    # Sort the nets by their extremes
    set times {}
    set open {}
    set crossings {}
    set index 0
    foreach net $nets {
        incr index
        if {![dict exists $right $net]} {
            error "no right value for $net"
        }
        lassign [band [dict get $right $net] $vdd] low high
        set highest [spice::value $values tb_rmax$index]
        set lowest [spice::value $values tb_rmin$index]
        set end [spice::value $values tb_rend$index]
        if {$end < $low || $end > $high} {
            lappend open $net
            continue
        }
        set edges {}
        if {$lowest < $low} {
            lappend edges $low
        }
        if {$highest > $high} {
            lappend edges $high
        }
        if {[llength $edges]} {
            dict set crossings $net $edges
        } else {
            dict set times $net 0.0
        }
    }
    if {[llength $open]} {
        return [dict create times {} open $open]
    }

    # Measure the last crossing of each edge that a net passed. ngspice 45
    # misses crossings soon after the FROM time of a WHEN measure (one at
    # 0.214 ns with FROM at 0.192 ns on the LDUT schematic), so the last
    # crossing is taken over the whole run; a net that ends inside its band
    # stays inside after it.
    dict for {net edges} $crossings {
        set last 0.0
        foreach level $edges {
            set last [expr {max($last, [crossing $channel $net $level] - $from_ns)}]
        }
        dict set times $net $last
    }
    return [dict create times $times open {}]
}

# Time of the last crossing of a level, in ns
proc recovery::crossing {channel net level} {
    set command [format "meas tran tb_rcross when v(%s)=%.6f cross=LAST" $net $level]
    if {[catch {spice::value [spice::values [spice::send $channel $command]] tb_rcross} seconds]} {
        error [format "no crossing of %s at %.4f V: %s" $net $level $seconds]
    }
    return [expr {$seconds * 1e9}]
}

# Largest value of a dictionary, with its key; the first key wins a tie
proc recovery::longest {values} {
    if {![dict size $values]} {
        error "no recovery time to compare"
    }
    set best {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "recovery time '$value' of $key is not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# Record of one Qpair run: its targets and state, whether it recovered,
# and its recovery time and the net that set it. A run counts toward the
# figure once its targets are known to recover; a pair that misses in any
# state is taken out later.
proc recovery::record {targets state outcome run} {
    set times [dict get $run recovery times]
    set recovered [expr {[dict get $outcome recovered] && ![llength [dict get $run recovery open]]}]
    set result [dict create targets $targets state $state recovered $recovered counted $recovered ns {} net {}]
    if {$recovered} {
        lassign [longest $times] net ns
        dict set result ns $ns
        dict set result net $net
    }
    return $result
}

# Name of a run's targets for the report
proc recovery::label {targets} {
    if {[llength $targets] == 1} {
        return "[lindex $targets 0] alone"
    }
    return "pair <[join $targets {, }]>"
}

# Longest counted recovery, counted and unrecovered runs
proc recovery::summary {records} {
    set longest {}
    set counted 0
    set unrecovered {}
    foreach record $records {
        if {![dict get $record recovered]} {
            lappend unrecovered $record
            continue
        }
        if {![dict get $record counted]} {
            continue
        }
        incr counted
        set ns [dict get $record ns]
        if {![string is double -strict $ns]} {
            error "recovery time '$ns' of [label [dict get $record targets]], state [dict get $record state] is not a number"
        }
        if {$longest eq "" || $ns > [dict get $longest ns]} {
            set longest $record
        }
    }
    return [dict create longest $longest counted $counted unrecovered $unrecovered]
}

# Print the figures of a bench's Qpair runs
proc recovery::report {records charge} {
    set summary [summary $records]
    set longest [dict get $summary longest]
    puts [format "recovery at %.4g fC: %d Qpair runs, %d counted, %d not recovered" $charge \
        [llength $records] [dict get $summary counted] [llength [dict get $summary unrecovered]]]
    if {$longest eq ""} {
        puts "no counted Qpair run recovered, so recovery_ns is not printed"
    } else {
        puts [format "longest recovery: %s in state %s, %s last back in its band %.4g ns after the strike peak" \
            [label [dict get $longest targets]] [dict get $longest state] [dict get $longest net] [dict get $longest ns]]
        puts [format "recovery_ns = %.4g" [dict get $longest ns]]
    }
    puts "recovery_runs = [llength $records]"
    puts "qpair_unrecovered = [llength [dict get $summary unrecovered]]"
    set missed [lmap record [dict get $summary unrecovered] {
        format "%s in %s" [label [dict get $record targets]] [dict get $record state]
    }]
    if {[llength $missed]} {
        puts "not recovered at Qpair: [join $missed {; }]"
    }
    return $summary
}

# Table of the Qpair runs
proc recovery::table {path records} {
    set handle [open $path w]
    puts $handle "targets,state,recovered,counted,recovery_ns,net"
    foreach record $records {
        puts $handle [format "%s,%s,%d,%d,%s,%s" [join [dict get $record targets] " "] \
            [dict get $record state] [dict get $record recovered] [dict get $record counted] \
            [expr {[dict get $record ns] eq "" ? "" : [format %.4g [dict get $record ns]]}] \
            [dict get $record net]]
    }
    close $handle
}

# Strike one net alone at the pair charge in every state, in a session of
# its own
proc recovery::net_task {context controls net charge} {
    set cell [dict get $context cell]
    set folder [file join [dict get $context dir] recovery $net]
    set session [bench::open_struck $context [list $net] $folder]
    set records {}
    try {
        foreach state [dict get $context states] {
            set name [dict get $state name]
            if {[catch {bench::strike $context session $controls $state $charge 1} run]} {
                error "$cell: $net alone at $charge fC, state $name: $run"
            }
            lappend records [record [list $net] $name [bench::outcome $context $controls $state $run] $run]
        }
    } finally {
        spice::stop [dict get $session channel]
    }
    set times [lmap record $records {
        expr {[dict get $record recovered] ? [format %.3g [dict get $record ns]] : "open"}
    }]
    puts "recovery of $net alone, ns by state: [join $times {, }] ([incr recovery::finished] of $recovery::total)"
    return $records
}
