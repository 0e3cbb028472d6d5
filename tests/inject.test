# Upset injection tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases inject]
cd $root
source [file join $root inject nodes.tcl]
source [file join $root inject pairs.tcl]
source [file join $root inject compare.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set scratch [file join $root build tests inject]
file delete -force $scratch
file mkdir $scratch

# Corner headers as signoff writes them, for the model lines that the
# benches need
proc header {corner} {
    global env scratch
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    switch -- $corner {
        typ {set lines [list ".lib $models mos_tt" ".temp 25" ".param vdd=1.2"]}
        slow {set lines [list ".lib $models mos_ss" ".temp 125" ".param vdd=1.08"]}
    }
    set path [file join $scratch $corner.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc vdd {corner} {
    return [dict get {typ 1.2 slow 1.08} $corner]
}

# Options of a test case cell at one corner
proc case_options {cell corner args} {
    global cases scratch
    return [list $cell -spec [file join $cases $cell.yaml] -netlist [file join $cases $cell.spice] \
        -header [header $corner] -dir [file join $scratch $cell.$corner] -vdd [vdd $corner] \
        -corner $corner -jobs [pool::cores] {*}$args]
}

# Run a bench script; returns its exit code and output
proc run_script {script arguments} {
    global root
    set code [catch {exec tclsh [file join $root inject $script] {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [join [lrange [split $output \n] end-3 end] \n]
    return [list $code $output]
}

# Judge with a fixed critical charge per state, counting its calls
proc threshold_judge {thresholds state charge} {
    incr ::judge_calls
    return [expr {$charge < [dict get $thresholds $state]}]
}

# Bracket check: the least charge lies within the search's resolution
proc within_resolution {result threshold} {
    set charge [dict get $result qcrit]
    set pass [dict get $result pass]
    return [expr {$pass < $threshold && $charge >= $threshold && $charge / $pass <= [search::resolution] * 1.000001}]
}

# Search

test inject-ladder "the screening ladder runs from 1 fC to Qmax on the bisection's grid" -body {
    set ladder [search::ladder]
    list [llength $ladder] [format %.3f [lindex $ladder 0]] [format %.1f [lindex $ladder end]] \
        [format %.5f [search::resolution]]
} -result {9 1.000 1000.0 1.00677}

test inject-least-state-first "the state reported is the one that fails lowest, lower state first" -body {
    set thresholds {{Q0 D0} 23.0 {Q1 D0} 57.0}
    set result [search::node [list threshold_judge $thresholds] [dict keys $thresholds]]
    list [dict get $result state] [within_resolution $result 23.0]
} -result {{Q0 D0} 1}

test inject-least-state-second "the state reported is the one that fails lowest, lower state second" -body {
    set thresholds {{Q0 D0} 57.0 {Q1 D0} 23.0}
    set result [search::node [list threshold_judge $thresholds] [dict keys $thresholds]]
    list [dict get $result state] [within_resolution $result 23.0]
} -result {{Q1 D0} 1}

test inject-least-state-same-rung "two states on the same rung: the lower is found, in both orders" -body {
    set found {}
    foreach thresholds {{A 20.0 B 24.0} {A 24.0 B 20.0}} {
        set result [search::node [list threshold_judge $thresholds] [dict keys $thresholds]]
        lappend found [dict get $result state] [within_resolution $result 20.0]
    }
    set found
} -result {A 1 B 1}

# Judge of state B that fails in a window below its screened rung as well
# as above it, as a latch can that is written back by a larger strike
proc window_judge {state charge} {
    if {$state eq "A"} {
        return [expr {$charge < 20.0}]
    }
    return [expr {!(($charge >= 15.0 && $charge < 25.0) || $charge >= 50.0)}]
}

test inject-confirm-breaks-screen "a state screened higher but failing at the final charge is bisected below it" -body {
    set result [search::node window_judge {A B}]
    list [dict get $result state] [within_resolution $result 15.0] [lindex [dict get $result brackets B] 2]
} -result {B 1 bisected}

test inject-lower-bound-fails "the search refuses a node that fails at the lower bound" -body {
    search::node [list threshold_judge {A 0.9}] {A}
} -returnCodes error -match glob -result "state A: the cell fails at the lower bound of 1 fC*"

test inject-qmax-just-inside "a node failing just under Qmax gets a finite charge" -body {
    set result [search::node [list threshold_judge {A 999.0}] {A}]
    within_resolution $result 999.0
} -result 1

test inject-qmax-just-past "a node surviving Qmax is reported above Qmax" -body {
    set result [search::node [list threshold_judge {A 1001.0}] {A}]
    list [dict get $result qcrit] [dict get $result brackets]
} -result {{} {A {1000.0 Inf screened}}}

test inject-bisect-bad-bracket "the bisection refuses a bracket whose failing end is below its passing end" -body {
    search::bisect [list threshold_judge {A 5.0}] A 10.0 5.0
} -returnCodes error -match glob -result "state A: bisection needs a passing charge below a failing one*"

test inject-bisect-ten-steps "the full range closes in exactly 10 steps" -body {
    set ::judge_calls 0
    search::bisect [list threshold_judge {A 40.0}] A 1.0 1000.0
    set ::judge_calls
} -result 10

test inject-bisect-step-limit "a bracket just wider than the full range does not close in 10 steps" -body {
    search::bisect [list threshold_judge {A 40.0}] A 1.0 1010.0
} -returnCodes error -match glob -result "state A: bisection did not close in 10 steps"

test inject-linear-sweep "the linear sweep returns the last pass and the first failure" -body {
    search::linear [list threshold_judge {A 41.3}] A 40.0 45.0 0.5
} -result {41.0 41.5}

test inject-linear-first-fails "a sweep that fails at its first charge is refused" -body {
    search::linear [list threshold_judge {A 39.0}] A 40.0 45.0 0.5
} -returnCodes error -match glob -result "state A: the sweep fails at its first charge*"

# Figures over the nets

proc net_results {charges} {
    lmap charge $charges {dict create qcrit $charge state "Q0 D0"}
}

test inject-least-net-order "the least net is found with the least first and last" -body {
    list [dict get [node_summary {a b c} [net_results {12.5 40.0 {}}]] least] \
        [dict get [node_summary {a b c} [net_results {{} 40.0 12.5}]] least]
} -result {{12.5 a {Q0 D0}} {12.5 c {Q0 D0}}}

test inject-median-even "the median of four nets is the lower middle one, and a net above Qmax sorts last" -body {
    set summary [node_summary {a b c d} [net_results {{} 30.0 10.0 20.0}]]
    list [dict get $summary median] [dict get $summary above]
} -result {20.0 1}

# Pass rule

set latch_context [bench::setup [bench::options case_latch [case_options case_latch typ]]]
set latch_state [bench::state $latch_context "Q1 D0"]

# Judged voltages of state Q1 D0 with one net moved by a share of the supply
proc moved {net share} {
    set voltages {X 1.2 Xb 0.0 Q 1.2}
    dict set voltages $net [expr {[dict get $voltages $net] + $share * 1.2}]
    return $voltages
}

test inject-limit-inside "a storage node 9.9 % of the supply off is right" -body {
    bench::judge_hold $::latch_context $::latch_state [moved Xb 0.099] {}
} -result {}

test inject-limit-past "a storage node 10.1 % of the supply off fails" -body {
    bench::judge_hold $::latch_context $::latch_state [moved Xb 0.101] {}
} -match glob -result "Xb at 0.121 V, not 0"

test inject-limit-output "an output 10.1 % below its stored value fails" -body {
    bench::judge_hold $::latch_context $::latch_state [moved Q -0.101] {}
} -match glob -result "Q at 1.079 V, not 1.2"

test inject-output-stored "a control run whose output does not hold the stored value fails" -body {
    bench::judge_hold $::latch_context [bench::state $::latch_context "Q0 D0"] {X 1.2 Xb 0.0 Q 1.2} {}
} -result {Q at 1.200 V, not 0}

# Outcome with the output's extremes either side of half the supply
proc outcome_of {low} {
    set controls [dict create "Q1 D0" [dict create right {X 1 Xb 0 Q 1}]]
    set result [dict create voltages {X 1.2 Xb 0.0 Q 1.2} out_max 1.2 out_min $low]
    return [bench::outcome $::latch_context $controls $::latch_state $result]
}

test inject-tolerated-inside "an output dipping to just above half the supply is tolerated" -body {
    outcome_of 0.601
} -result {recovered 1 correct 1 tolerated 1}

test inject-tolerated-past "an output dipping to just below half the supply is not tolerated" -body {
    outcome_of 0.599
} -result {recovered 1 correct 1 tolerated 0}

# Pair charge file

proc pair_file {text} {
    set path [file join $::scratch qpair.txt]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test inject-pair-charge "the pair charge of a corner is read from its line" -body {
    pair_charge [pair_file "# generated\ntyp 99.55 1.1 109.5\nslow 62.50 1.1 68.8"] slow
} -result 68.8

test inject-pair-charge-garbled "a garbled pair charge line fails" -body {
    pair_charge [pair_file "typ 99.55 1.1 lots"] typ
} -returnCodes error -match glob -result "*cannot read line 'typ 99.55 1.1 lots'"

test inject-pair-charge-corner "a corner without a pair charge fails" -body {
    pair_charge [pair_file "typ 99.55 1.1 109.5"] nokit_corner
} -returnCodes error -match glob -result "*holds no pair charge for corner 'nokit_corner'"

test inject-pair-charge-missing "a missing pair charge file fails" -body {
    pair_charge [file join $::scratch none.txt] typ
} -returnCodes error -match glob -result "no pair charge file *"

# Pair charge from the kit latch's table

proc node_rows {order} {
    set rows {
        {qint {Q0 D0} 29.76 29.96}
        {qint_b {Q1 D1} 98.88 99.55}
        {qint_b {Q0 D0} 78.62 79.15}
        {db {Q0 D0} 1000.0 Inf}
        {net9 {Q1 D1} 150.0 151.0}
    }
    return [expr {$order ? [lreverse $rows] : $rows}]
}

test inject-qpair-largest "the largest finite storage-node charge sets Qpair, in both orders" -body {
    list [compare::largest [node_rows 0] {qint qint_b}] [compare::largest [node_rows 1] {qint qint_b}]
} -result {{99.55 qint_b {Q1 D1}} {99.55 qint_b {Q1 D1}}}

test inject-qpair-above-qmax "a storage node above Qmax does not set Qpair" -body {
    compare::largest [list {qint {Q0 D0} 1000.0 Inf} {qint_b {Q0 D0} 40.0 40.3}] {qint qint_b}
} -result {40.3 qint_b {Q0 D0}}

test inject-qpair-missing-node "a table without a storage node fails" -body {
    compare::largest [list {qint {Q0 D0} 29.76 29.96}] {qint qint_b}
} -returnCodes error -result "the per-node table holds no row for qint_b"

test inject-table-least-state "the node table keeps each node's least state, in both orders" -body {
    set rows {{qint {Q0 D0} 29.76 29.96} {qint {Q1 D0} 17.12 17.23}}
    list [compare::per_node $rows] [compare::per_node [lreverse $rows]]
} -result {{qint {17.23 {Q1 D0}}} {qint {17.23 {Q1 D0}}}}

test inject-table-garbled "a garbled per-node table fails" -body {
    set path [file join $::scratch nodes.csv]
    set handle [open $path w]
    puts $handle "node,state,pass_fc,fail_fc,how\nqint,Q0 D0,29.76,many,bisected"
    close $handle
    compare::read_table $path
} -returnCodes error -match glob -result "*cannot read line 'qint,Q0 D0,29.76,many,bisected'"

# Figures of a pair over its states

test inject-pair-figures-first "a pair that fails in the first state is not recovered" -body {
    pair_figures {{Q0 D0} {recovered 0 correct 1 tolerated 1} {Q1 D1} {recovered 1 correct 1 tolerated 1}}
} -result {recovered 0 correct 1 tolerated 1}

test inject-pair-figures-last "a pair that fails in the last state is not recovered" -body {
    pair_figures {{Q0 D0} {recovered 1 correct 1 tolerated 1} {Q1 D1} {recovered 0 correct 0 tolerated 1}}
} -result {recovered 0 correct 0 tolerated 1}

test inject-pair-figures-all "a pair right in every state counts in every figure" -body {
    pair_figures {{Q0 D0} {recovered 1 correct 1 tolerated 1} {Q1 D1} {recovered 1 correct 1 tolerated 1}}
} -result {recovered 1 correct 1 tolerated 1}

test inject-pair-figures-none "a pair with no state fails" -body {
    pair_figures {}
} -returnCodes error -result "a pair has no hold state"

test inject-charge-inside "a delivered charge 0.9 % off the asked one is accepted, below and above" -body {
    list [bench::delivered_ok 49.55 50.0] [bench::delivered_ok 50.45 50.0]
} -result {1 1}

test inject-charge-past "a delivered charge 1.1 % off the asked one is refused, below and above" -body {
    list [bench::delivered_ok 49.45 50.0] [bench::delivered_ok 50.55 50.0]
} -result {0 0}

# Strike charge against an ideal capacitor

test inject-charge-capacitor "a strike of Q moves an ideal 1 pF node by Q/C, up and down" -body {
    set dir [file join $::scratch capacitor]
    file mkdir $dir
    set exposed [file join $dir capacitor.spice]
    set handle [open $exposed w]
    puts $handle ".subckt capacitor N VDD VSS\nC1 N VSS 1p\n.ends"
    close $handle
    set context [dict create cell capacitor header [header typ] exposed $exposed \
        ports {N VDD VSS} vdd 1.2 spec {inputs {} outputs {}}]
    bench::struck_deck $context N $dir/struck.cir
    set session [spice::start $dir $dir/struck.cir]
    set found {}
    foreach {up down start} {1 0 0.2 0 1 1.0} {
        set output [spice::send $session [join [list "alterparam ic1=$start" "alterparam ic2=1.2" \
            "alterparam up1=$up" "alterparam down1=$down" "alterparam qs=50f" "reset" \
            "tran 10p 4.1n 0 20p" "meas tran tb_v find v(N) at=4.1n" \
            "meas tran tb_qup integ i(vsource1) from=0 to=4.1n" \
            "meas tran tb_qdown integ i(vsink1) from=0 to=4.1n" "destroy all"] \n]]
        set values [spice::values $output]
        set moved [expr {([spice::value $values tb_v] - $start) * 1e-12 * 1e15}]
        set delivered [expr {([spice::value $values tb_qup] + [spice::value $values tb_qdown]) * 1e15}]
        puts [format "strike %s: node moved by %.3f fC / 1 pF, source delivered %.3f fC" \
            [expr {$up ? "up" : "down"}] $moved $delivered]
        lappend found [expr {abs($moved - ($up ? 50 : -50)) < 0.5}] [expr {abs($delivered - 50) < 0.5}]
    }
    spice::stop $session
    set found
} -result {1 1 1 1}

# Whole benches on the test cases

test inject-latch-bench "the node bench runs on a plain latch and finds its least charge" -body {
    lassign [run_script nodes.tcl [case_options case_latch typ]] code output
    list $code [regexp {least_fc = ([0-9.]+)} $output -> least] [expr {$least > 15 && $least < 30}] \
        [file exists [file join $::scratch case_latch.typ nodes.csv]]
} -result {0 1 1 1}

test inject-control-open "a latch with open feedback fails the control run and the bench exits non-zero" -body {
    lassign [run_script nodes.tcl [case_options case_open typ]] code output
    list $code [regexp {case_open: state Q0 D\d fails the unstruck control run} $output]
} -result {1 1}

foreach corner {typ slow} {
    test inject-long-hold-$corner "a node held only by its own charge passes the short run and fails the 10 ms run ($corner)" -body {
        lassign [run_script nodes.tcl [case_options case_dynamic $corner]] code output
        list $code [regexp {case_dynamic: state Q\d D\d fails the unstruck 10.0 ms hold run} $output] \
            [regexp {fails the unstruck control run} $output]
    } -result {1 1 0}
}

test inject-pairs-latch "no pair of a plain latch recovers at the pair charge" -body {
    lassign [run_script pairs.tcl [case_options case_latch typ -charge 109.5]] code output
    list $code [regexp {recovered_pct = 0.0} $output] [regexp {not recovered: <X,Xb>} $output] \
        [regexp {output_correct_pct = 0.0} $output] [regexp {tolerated_pct = 0.0} $output] \
        [regexp {not tolerated: <X,Xb>} $output]
} -result {0 1 1 1 1 1}

test inject-missing-netlist "a missing netlist fails, naming the cell" -body {
    run_script nodes.tcl [case_options case_latch typ -netlist [file join $::scratch none.spice]]
} -match glob -result "1 {error: case_latch: no netlist *none.spice}"

test inject-garbled-netlist "a netlist without the cell's subcircuit fails, naming the cell" -body {
    set path [file join $::scratch garbled.spice]
    set handle [open $path w]
    puts $handle ".subckt case_latch D GATE Q VDD VSS\nXNG gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u"
    close $handle
    lindex [run_script nodes.tcl [case_options case_latch typ -netlist $path]] 1
} -match glob -result "error: case_latch: *"

test inject-pair-missing-node "a declared pair whose node is not in the netlist fails, naming it" -body {
    set path [file join $::scratch case_latch.yaml]
    set handle [open [file join $::cases case_latch.yaml] r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {"storage: \[X, Xb\]" "storage: \[X, Xb, Xc\]" "- \[X, Xb\]" "- \[X, Xc\]"} $text]
    close $handle
    run_script pairs.tcl [case_options case_latch typ -spec $path -charge 109.5]
} -result {1 {error: case_latch: no net Xc in the netlist}}

test inject-unknown-node "an unknown node fails, naming the cell and the node" -body {
    run_script nodes.tcl [case_options case_latch typ -nodes Xz]
} -result {1 {error: case_latch: no net Xz in the netlist}}

test inject-ngspice-error "an ngspice error in a struck run names the cell, the node and the state" -body {
    set context [bench::setup [bench::options case_latch [case_options case_latch typ -dir $::scratch/error]]]
    set controls [bench::controls $context]
    dict lappend context judged ghost
    catch {node_task $context $controls X} message
    puts $message
    error $message
} -returnCodes error -match glob -result "case_latch: node X, state Q0 D0, * fC: *"

# Bisection against a linear sweep on the C-element

test inject-sweep-celem "the bisection at yb of tilco_celem2_1 agrees with a linear sweep in every state" -body {
    set netlist build/extracted/tilco_celem2_1.spice
    exec make -s $netlist 2>@1
    set dir $::scratch/sweep
    set context [bench::setup [bench::options tilco_celem2_1 [list tilco_celem2_1 -netlist $netlist \
        -header [header typ] -dir $dir -vdd 1.2 -corner typ -every-state]]]
    set controls [bench::controls $context]
    set net [cellnet::find [dict get $context netlist] Yb]
    set ::finished 0
    set ::total 1
    set found [node_task $context $controls $net]
    set agree {}
    dict for {state bracket} [dict get $found brackets] {
        lassign $bracket pass fail
        set ::sessions($net) [bench::open_struck $context [list $net] $dir/linear]
        try {
            lassign [search::linear [list node_judge $context $controls $net] $state \
                [expr {floor(0.9 * $pass)}] [expr {ceil(1.1 * $fail)}] 0.25] low high
        } finally {
            spice::stop [dict get $::sessions($net) channel]
        }
        puts [format "yb, %s: bisection %.2f to %.2f fC, sweep %.2f to %s fC" $state $pass $fail $low $high]
        lappend agree [expr {$high ne "Inf" && $high > $pass && $low < $fail}]
    }
    set agree
} -result {1 1 1 1}

cleanupTests
