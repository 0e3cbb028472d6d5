# Critical charge of every node of one cell

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join $inject_dir pairs.tcl]
source [file join $inject_dir edge.tcl]

# Search one net in every state, in a session of its own
proc node_task {context controls net} {
    set folder [file join [dict get $context dir] runs $net]
    set ::sessions($net) [bench::open_struck $context [list $net] $folder]
    set names [lmap state [dict get $context states] {dict get $state name}]
    try {
        set result [search::node [list node_judge $context $controls $net] $names \
            [dict get $context options every]]
    } on error {message} {
        error "[dict get $context cell]: node $net, $message"
    } finally {
        spice::stop [dict get $::sessions($net) channel]
    }
    set count [incr ::finished]
    if {[dict get $result qcrit] eq ""} {
        puts [format "node %s: above Qmax in every state (%d of %d)" $net $count $::total]
    } else {
        puts [format "node %s: %s fC in state %s (%d of %d)" $net \
            [bench::fc [dict get $result qcrit]] [dict get $result state] $count $::total]
    }
    return $result
}

# Pass or fail of one struck run; errors name the state and charge
proc node_judge {context controls net name charge} {
    upvar #0 ::sessions($net) session
    set state [bench::state $context $name]
    if {[catch {bench::strike $context session $controls $state $charge} result]} {
        error "state $name, [format %.4g $charge] fC: $result"
    }
    return [dict get [bench::outcome $context $controls $state $result] recovered]
}

# Least critical charge with its net and state, the lower median over the
# nets, and the count above Qmax; a net above Qmax counts as Inf
proc node_summary {nets results} {
    set charges {}
    set least {}
    foreach net $nets result $results {
        set charge [dict get $result qcrit]
        if {$charge eq ""} {
            set charge Inf
        }
        lappend charges $charge
        if {$least eq "" || $charge < [lindex $least 0]} {
            set least [list $charge $net [dict get $result state]]
        }
    }
    set sorted [lsort -real $charges]
    return [dict create least $least \
        median [lindex $sorted [expr {([llength $sorted] - 1) / 2}]] \
        above [llength [lsearch -all -exact $charges Inf]]]
}

proc main {arguments} {
    set options [bench::options nodes.tcl $arguments]
    set context [bench::setup $options]
    set cell [dict get $context cell]
    set started [clock milliseconds]

    # Nets to strike
    set nets [bench::struck_nets $context]
    if {[llength [dict get $options nodes]]} {
        set nets [lmap node [dict get $options nodes] {cellnet::find [dict get $context netlist] $node}]
    }
    puts "$cell at [dict get $options corner]: striking [llength $nets] nets, [llength [dict get $context states]] hold states"
    puts "not struck (supplies and inputs driven by ideal sources): [join [bench::skipped_nets $context]]"

    set controls [bench::controls $context]

    # One session a net, at most jobs at once
    set ::finished 0
    set ::total [llength $nets]
    set tasks [lmap net $nets {list node_task $context $controls $net}]
    set results [pool::run $tasks [dict get $options jobs]]

    # Table of every node and state
    set table [file join [dict get $context dir] nodes.csv]
    set handle [open $table w]
    puts $handle "node,state,pass_fc,fail_fc,how"
    foreach net $nets result $results {
        dict for {state bracket} [dict get $result brackets] {
            lassign $bracket pass fail how
            puts $handle [format "%s,%s,%.4g,%s,%s" $net $state $pass \
                [expr {$fail eq "Inf" ? "above_qmax" : [format %.4g $fail]}] $how]
        }
    }
    close $handle

    # Figures
    set summary [node_summary $nets $results]
    set least [dict get $summary least]
    set median [dict get $summary median]
    set above [dict get $summary above]
    puts "per-node table in $table"
    if {[lindex $least 0] eq "Inf"} {
        puts "every node survives Qmax = $search::upper_fc fC in every state"
        puts "least_fc = $search::upper_fc"
    } else {
        lassign $least charge net state
        puts "least critical charge at $net in state $state"
        puts [format "least_fc = %.4g" $charge]
    }
    if {$median eq "Inf"} {
        puts "median node survives Qmax"
        puts "median_fc = $search::upper_fc"
    } else {
        puts [format "median_fc = %.4g" $median]
    }
    puts "struck_nodes = [llength $nets]"
    puts "above_qmax_nodes = $above"

    # Qpair runs of every net alone and of the declared pairs, whose pair
    # results the edge step reuses. A corner without a pair charge, as in
    # the test cases, leaves the recovery figures out, and a row on them
    # then fails on the missing figure.
    if {[catch {bench_charge $options} charge]} {
        if {[dict get $options edge] ne ""} {
            error "$cell: $charge"
        }
        puts "no recovery step, so recovery_ns is not printed: $charge"
    } else {
        set pairs [recovery_step $context $controls $nets $charge]
    }

    # Strikes at the closing edge after a write, with every net above the
    # pair charge and every declared pair that recovers
    if {[dict get $options edge] ne ""} {
        edge_step $context $controls $nets $results $pairs $charge
    }
    bench::closing $started
}

# Every net alone and every declared pair at the pair charge in every
# state; prints the recovery figures and returns the pair results
proc recovery_step {context controls nets charge} {
    set started [clock milliseconds]
    set jobs [dict get $context options jobs]
    set pairs [dict get $context spec pairs]
    puts [format "recovery step: %d nets alone and %d declared pairs at %.4g fC, %d hold states" \
        [llength $nets] [llength $pairs] $charge [llength [dict get $context states]]]

    set recovery::finished 0
    set recovery::total [llength $nets]
    set tasks [lmap net $nets {list recovery::net_task $context $controls $net $charge}]
    lappend tasks {*}[lmap pair $pairs {list pair_task $context $controls $pair $charge}]
    set found [pool::run $tasks $jobs]
    set records [concat {*}[lrange $found 0 [llength $nets]-1]]
    set results [lrange $found [llength $nets] end]
    foreach result $results {
        lappend records {*}[dict get $result records]
    }

    set table [file join [dict get $context dir] recovery.csv]
    recovery::table $table $records
    puts "per-run recovery table in $table"
    recovery::report $records $charge
    puts [format "recovery_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $results
}

proc edge_step {context controls nets results pairs charge} {
    set started [clock milliseconds]
    set runs_before $bench::runs
    set options [dict get $context options]
    set cell [dict get $context cell]
    if {[dict get $context spec kind] ne "latch"} {
        error "$cell: the edge step needs a latch"
    }
    set strong {}
    set weak {}
    foreach net $nets result $results {
        set qcrit [dict get $result qcrit]
        if {$qcrit eq "" || $qcrit > $charge} {
            lappend strong $net
        } else {
            lappend weak $net
        }
    }
    puts "edge strike set: [llength $strong] nets above $charge fC; left out: [expr {[llength $weak] ? [join $weak {, }] : {none}}]"

    # Declared pairs from the recovery step of this run
    set recovered {}
    set lost {}
    foreach result $pairs {
        set pair [dict get $result pair]
        if {[dict get $result recovered]} {
            lappend recovered [lmap node $pair {cellnet::find [dict get $context netlist] $node}]
        } else {
            lappend lost "<[join $pair {, }]>"
        }
    }
    puts "edge strike set: [llength $recovered] recovered pairs; left out: [expr {[llength $lost] ? [join $lost {, }] : {none}}]"

    if {[dict get $options edge] eq "find"} {
        foreach new {1 0} edge {rise fall} {
            set lead [edge::find $context $strong $recovered $charge $new]
            puts [format "hardened_setup_%s_ns = %.4g" $edge $lead]
        }
    } else {
        dict for {name value} [edge::check $context $strong $recovered $charge] {
            puts "$name = $value"
        }
    }
    puts "edge_runs = [expr {$bench::runs - $runs_before}]"
    puts [format "edge_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

pool::as_script [info script] {main $argv}
