# Recovery time tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases inject]
cd $root
source [file join $root inject nodes.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set scratch [file join $root build tests recovery]
file delete -force $scratch
file mkdir $scratch
set jobs [expr {min(2, [pool::cores])}]

# Typical corner header with the kit's models
proc header {} {
    global env scratch
    set path [file join $scratch typ.spice]
    set handle [open $path w]
    puts $handle ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt\n.temp 25\n.param vdd=1.2"
    close $handle
    return $path
}

# Options of a test case cell at the typical corner
proc case_options {cell args} {
    global cases scratch jobs
    return [list $cell -spec [file join $cases $cell.yaml] -netlist [file join $cases $cell.spice] \
        -header [header] -dir [file join $scratch $cell] -vdd 1.2 -corner typ -jobs $jobs {*}$args]
}

# Run a bench script; returns its exit code and output
proc run_script {script arguments} {
    global root
    set code [catch {exec tclsh [file join $root inject $script] {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [join [lsearch -all -inline -regexp [split $output \n] {^(error|recovery|longest|qpair_|not recovered at|no recovery)}] \n]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

# Waveforms with known crossings, run once; the peak is put at 1 ns
puts "running the waveform deck"
set waves [spice::start [file join $scratch waves] [file join $cases recovery_waves.cir]]
spice::send $waves "tran 10p 5n 0 20p"
set right {steady 1 dipped 1 inside 1 past 1 low 0 over 1 stuck 1 early 1 through 1}

proc measure {nets} {
    recovery::measure $::waves $nets $::right 1.2 1.0 5.0
}

proc rounded {result} {
    dict map {net ns} [dict get $result times] {format %.4f $ns}
}

# Measurement against the waveform deck

test recovery-in-band "a node that stays in its band reads 0" -body {
    measure {steady}
} -result {times {steady 0.0} open {}}

test recovery-crossing "a node that leaves its band and returns reads its last crossing after the peak" -body {
    rounded [measure {dipped}]
} -result {dipped 1.8667}

test recovery-both-sides "a node holding 0 and one that overshoots its rail read their last crossings" -body {
    rounded [measure {low over}]
} -result {low 1.4000 over 0.7000}

test recovery-before-peak "a node that left its band only before the peak reads 0" -body {
    measure {early}
} -result {times {early 0.0} open {}}

test recovery-through-peak "a node outside its band at the peak reads its return crossing" -body {
    rounded [measure {through}]
} -result {through 0.1600}

test recovery-misspelt "a misspelt node is an error, never a 0" -body {
    measure {dipped stedy}
} -returnCodes error -match glob -result "*no such vector*stedy*"

test recovery-no-right "a node without a right value is an error" -body {
    recovery::measure $::waves {dipped steady} {dipped 1} 1.2 1.0 5.0
} -returnCodes error -result "no right value for steady"

test recovery-no-crossing "a crossing measure that finds nothing is an error" -body {
    recovery::crossing $::waves steady 1.08
} -returnCodes error -match glob -result "no crossing of steady at 1.0800 V: *"

test recovery-limit-past "a node 10.1 % of the supply off reads its crossing" -body {
    rounded [measure {past}]
} -result {past 1.0099}

test recovery-limit-inside "a node 9.9 % of the supply off reads 0" -body {
    measure {inside}
} -result {times {inside 0.0} open {}}

test recovery-open "a node that ends outside its band leaves the run without a time" -body {
    measure {dipped stuck}
} -result {times {} open stuck}

# A run's recovery is its slowest net
proc run_of {nets} {
    set run [dict create recovery [measure $nets]]
    set record [recovery::record $nets "Q1 D0" {recovered 1} $run]
    list [dict get $record net] [format %.4f [dict get $record ns]]
}

test recovery-run-order "a run takes its slowest net, in both orders" -body {
    list [run_of {dipped past steady}] [run_of {steady past dipped}]
} -result {{dipped 1.8667} {dipped 1.8667}}

test recovery-longest-order "the longest value is picked, in both orders" -body {
    list [recovery::longest {a 0.31 b 0.52}] [recovery::longest {b 0.52 a 0.31}]
} -result {{b 0.52} {b 0.52}}

test recovery-longest-empty "no value to compare is an error" -body {
    recovery::longest {}
} -returnCodes error -result "no recovery time to compare"

test recovery-longest-garbled "a value that is not a number is an error" -body {
    recovery::longest {a 0.31 b fast}
} -returnCodes error -result "recovery time 'fast' of b is not a number"

# Summary over runs
proc record {targets state recovered counted ns} {
    dict create targets $targets state $state recovered $recovered counted $counted ns $ns net [lindex $targets 0]
}

test recovery-summary-order "the longest run is picked, in both orders" -body {
    set records [list [record S1 "Q0 D0" 1 1 0.41] [record {S1 S2} "Q1 D1" 1 1 0.57] [record S2b "Q0 D1" 1 1 0.22]]
    list [dict get [recovery::summary $records] longest targets] [dict get [recovery::summary [lreverse $records]] longest state]
} -result {{S1 S2} {Q1 D1}}

test recovery-summary-left-out "unrecovered runs and runs of a pair that misses elsewhere are left out" -body {
    set records [list [record S1 "Q0 D0" 1 1 0.41] [record {S1 S2} "Q1 D1" 1 0 0.97] [record S3 "Q1 D0" 0 0 {}]]
    set summary [recovery::summary $records]
    list [dict get $summary longest targets] [dict get $summary counted] \
        [lmap record [dict get $summary unrecovered] {dict get $record targets}]
} -result {S1 1 S3}

test recovery-summary-none "with no counted run there is no longest" -body {
    dict get [recovery::summary [list [record S3 "Q1 D0" 0 0 {}]]] longest
} -result {}

test recovery-summary-garbled "a counted run without a number is an error" -body {
    recovery::summary [list [record S1 "Q0 D0" 1 1 {}]]
} -returnCodes error -result "recovery time '' of S1 alone, state Q0 D0 is not a number"

test recovery-charge-garbled "a pair charge that is not a charge is an error" -body {
    bench_charge [dict create cell case_dice charge lots corner typ]
} -returnCodes error -result "case_dice: pair charge 'lots' is not a charge in fC"

spice::stop $waves

# Node bench on the case DICE latch: X1 survives 1 pC, so its bisection
# ends with 1 pC strikes, and the recovery step strikes it at Qpair

puts "node bench on case_dice, X1 alone"
lassign [run_script nodes.tcl [case_options case_dice -nodes X1 -charge 109.5]] bench_code bench_output

test recovery-bench-runs "the node bench runs X1 alone and the three pairs in every state" -body {
    list $bench_code [figure $bench_output above_qmax_nodes] [figure $bench_output recovery_runs] \
        [figure $bench_output qpair_unrecovered] \
        [regexp {longest recovery: pair <X1, Y> in state Q0 D\d,} $bench_output]
} -result {0 1 16 6 1}

# Spec file of the same cell without pairs
set path [file join $scratch case_dice.yaml]
set handle [open [file join $cases case_dice.yaml] r]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [regsub {pairs:\n(  - [^\n]*\n)+} $text "pairs: \[\]\n"]
close $handle
puts "node bench on case_dice without pairs, X1 alone"
lassign [run_script nodes.tcl [case_options case_dice -nodes X1 -charge 109.5 -spec $path \
    -dir [file join $scratch single]]] single_code single_output

test recovery-bench-single "a cell without pairs gets the figure of its nets alone" -body {
    list $single_code [figure $single_output recovery_runs] [figure $single_output qpair_unrecovered]
} -result {0 4 0}

# Recovery of X1 alone in one state at a charge, from a session of its own
proc direct {context controls name charge {wave {}}} {
    set session [bench::open_struck $context X1 [file join $::scratch direct [format %g $charge]]]
    try {
        set state [bench::state $context $name]
        set run [bench::strike $context session $controls $state $charge 1 $wave]
        set record [recovery::record X1 $name [bench::outcome $context $controls $state $run] $run]
    } finally {
        spice::stop [dict get $session channel]
    }
    return $record
}

set context [bench::setup [bench::options case_dice [case_options case_dice -dir [file join $scratch direct]]]]
set controls [bench::controls $context]

test recovery-bench-qpair "the bench prints X1's Qpair figure, not that of its 1 pC strike" -body {
    if {![regexp {longest recovery: (\S+) alone in state (Q\d D\d),} $single_output -> net name]} {
        error "no longest recovery line"
    }
    set printed [figure $single_output recovery_ns]
    set qpair [direct $context $controls $name 109.5]
    set large [direct $context $controls $name 1000.0]
    puts [format "X1 in %s: bench %.4g ns, Qpair run %.4g ns, 1 pC run %.4g ns" $name $printed \
        [dict get $qpair ns] [dict get $large ns]]
    list $net [expr {abs($printed - [dict get $qpair ns]) < 5e-4}] \
        [expr {[dict get $large ns] - [dict get $qpair ns] > 0.2}]
} -result {X1 1 1}

# Second opinion: the same run written out and read at 50 ps steps by a
# script of its own, from the peak of a numeric search of the current
test recovery-second-opinion "a separate reader of the waveform agrees with the bench within one 50 ps step" -body {
    set peak 0.0
    set best 0.0
    for {set step 1} {$step < 4000} {incr step} {
        set t [expr {$step * 1e-4}]
        set value [expr {exp(-$t / 0.2) - exp(-$t / 0.05)}]
        if {$value > $best} {
            set best $value
            set peak $t
        }
    }
    set wave [file join $scratch direct wave.txt]
    set record [direct $context $controls "Q0 D1" 109.5 $wave]
    set arguments [list $wave 1.2 0.1 [expr {0.1 + $peak}] 0.05]
    dict for {net value} [dict get $controls "Q0 D1" right] {
        lappend arguments $net=$value
    }
    set output [exec tclsh [file join $cases recovery_wave.tcl] {*}$arguments]
    puts $output
    set second [figure $output recovery_ns]
    set difference [expr {[dict get $record ns] - $second}]
    puts [format "bench %.4f ns, reader %.4f ns" [dict get $record ns] $second]
    list [expr {$second > 0}] [expr {$difference >= -2e-4 && $difference <= 0.05}]
} -result {1 1}

# Pair bench on the same cell: only <X1, Y> recovers in every state

test recovery-pairs-bench "the pair bench prints the recovery of its recovered pair" -body {
    lassign [run_script pairs.tcl [case_options case_dice -charge 109.5 -dir [file join $scratch pairs]]] code output
    set handle [open [file join $scratch pairs recovery.csv] r]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set expected 0.0
    foreach row $rows {
        lassign [split $row ,] targets state recovered counted ns
        if {$targets eq "X1 Y"} {
            set expected [expr {max($expected, $ns)}]
        }
    }
    list $code [regexp {longest recovery: pair <X1, Y> in state} $output] \
        [expr {abs([figure $output recovery_ns] - $expected) < 1e-3}] \
        [figure $output recovery_runs] [figure $output qpair_unrecovered]
} -result {0 1 1 12 6}

# Corners without a pair charge

test recovery-no-qpair "a corner without a pair charge prints no recovery figure" -body {
    lassign [run_script nodes.tcl [case_options case_dice -nodes Db -dir [file join $scratch noqpair]]] code output
    list $code [regexp {no recovery step, so recovery_ns is not printed: .*holds no pair charge for corner 'typ'} $output] \
        [regexp {recovery_ns =} $output]
} -result {0 1 0}

test recovery-no-qpair-edge "the edge step without a pair charge fails" -body {
    lassign [run_script nodes.tcl [case_options case_dice -nodes Db -edge -dir [file join $scratch noqpair_edge]]] code output
    list $code [regexp {error: .*holds no pair charge for corner 'typ'} $output]
} -result {1 1}

cleanupTests
