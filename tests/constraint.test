# Latch constraint search tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char characterise.tcl]
source [file join $root char verilog.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set scratch [file join $root build tests constraint]
file delete -force $scratch
file mkdir $scratch

# Judge with a known threshold in ns: passes from it on, with a margin
# that grows linearly, or with no margin at all
proc threshold_judge {threshold linear x} {
    incr ::judged
    set pass [expr {$x >= $threshold}]
    return [dict create pass $pass margin [expr {$linear ? $x - $threshold : ""}]]
}

proc searched {threshold lo hi {seed ""} {linear 1}} {
    set ::judged 0
    lassign [constraint::search [list threshold_judge $threshold $linear] $lo $hi $seed] figure runs
    return [list $figure $runs $::judged]
}

# Bracket
test constraint-both-pass "a range whose bounds both pass is an error" -body {
    searched -2.0 -1.0 1.0
} -returnCodes error -match glob -result "no fail in the range -1 to 1 ns: the lower bound passes"

test constraint-both-fail "a range whose bounds both fail is an error" -body {
    searched 2.0 -1.0 1.0
} -returnCodes error -match glob -result "no pass in the range -1 to 1 ns: the upper bound fails"

test constraint-seed-widens "a seeded bracket that misses the threshold widens until it holds it" -body {
    lassign [searched 0.4321 -1.0 1.0 -0.5] figure runs
    list [expr {$figure >= 0.4321 && $figure - 0.4321 <= 0.002}]
} -result 1

# Resolution of 2 ps
test constraint-resolution "the search ends within 2 ps above the threshold" -body {
    set results {}
    foreach linear {1 0} {
        lassign [searched 0.1234567 -1.0 1.0 "" $linear] figure
        lappend results [expr {$figure >= 0.1234567 && $figure - 0.1234567 <= 0.002}]
    }
    set results
} -result {1 1}

test constraint-resolution-edge "a bracket of exactly 2 ps needs no step" -body {
    lassign [searched 0.001 0.0 0.002] figure runs
    list $figure $runs
} -result {0.002 2}

test constraint-resolution-past "a bracket just past 2 ps takes one step" -body {
    lassign [searched 0.001 0.0 0.0021] figure runs
    list [expr {$figure <= 0.0021 && $figure >= 0.001}] $runs
} -result {1 3}

test constraint-steps "a search that cannot reach 2 ps in its step count is an error" -body {
    set kept $constraint::steps
    set constraint::steps 3
    try {
        searched 0.1234567 -1.0 1.0 "" 0
    } finally {
        set constraint::steps $kept
    }
} -returnCodes error -match glob -result "the bracket * is still wider than 2 ps after 3 steps"

# Worst of a table for the Verilog checks, in both orders
proc constraint_cell {first second} {
    return "  cell (nokit_latch) \{
    pin (D) \{
      timing () \{
        related_pin : \"GATE\";
        timing_type : setup_falling;
        rise_constraint (tilco_constraint_4x4) \{
          values ( \\
            \"$first\", \\
            \"$second\" \\
          );
        \}
        fall_constraint (tilco_constraint_4x4) \{
          values ( \\
            \"-0.05\" \\
          );
        \}
      \}
    \}
"
}

test constraint-worst-orders "the Verilog setup is the table's greatest in either order" -body {
    list [verilog::worst [constraint_cell 0.12 0.31] nokit_latch setup_falling rise] \
        [verilog::worst [constraint_cell 0.31 0.12] nokit_latch setup_falling rise] \
        [verilog::worst [constraint_cell 0.12 0.31] nokit_latch setup_falling fall]
} -result {0.31 0.31 -0.05}

test constraint-worst-garbled "a garbled constraint table is an error" -body {
    verilog::worst [constraint_cell 0.12 nokit] nokit_latch setup_falling rise
} -returnCodes error -match glob -result "nokit_latch: garbled rise_constraint table of setup_falling"

# Missing or garbled netlist of a latch writes no Liberty
proc run_char {build args} {
    set code [catch {exec tclsh char/characterise.tcl -build=$build {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [lindex [split $output \n] end]
    return [list $code $output [llength [glob -nocomplain -directory $build/lib *.lib]]]
}

test constraint-missing-netlist "a missing netlist of the DICE latch stops the run and writes no Liberty" -body {
    set build [file join $::scratch missing]
    file mkdir $build
    run_char $build tilco_dicelatch_1
} -match glob -result {1 {error: tilco_dicelatch_1: no netlist *tilco_dicelatch_1.spice} 0}

test constraint-garbled-netlist "a netlist without the latch's storage nodes stops the run" -body {
    set build [file join $::scratch garbled]
    file mkdir $build/extracted
    set handle [open $build/extracted/tilco_dicelatch_1.spice w]
    puts $handle ".subckt tilco_dicelatch_1 D GATE Q VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends"
    close $handle
    run_char $build tilco_dicelatch_1
} -match glob -result {1 {error: tilco_dicelatch_1: no net X0 in the netlist} 0}

# Second opinion on the kit latch at the slow corner: a linear sweep in
# 5 ps steps around the search's setup and hold of one point
puts "extracting sg13g2_dlhq_1 for the sweeps"
exec signoff extract signoff/tilco.toml sg13g2_dlhq_1 >@stdout 2>@stderr

proc kit_session {name} {
    set cell sg13g2_dlhq_1
    set spec [spec::read common/kit/$cell.yaml]
    foreach corner [corners::read] {
        if {[dict get $corner name] eq "slow_1p08V_125C"} break
    }
    set netlist [cellnet::read [file normalize build/extracted/$cell.spice] $cell]
    set folder [file join $::scratch $name]
    file mkdir $folder
    set judged {}
    foreach node [concat [dict get $spec outputs] [dict get $spec storage]] {
        lappend judged [cellnet::find $netlist $node]
    }
    set exposed [file join $folder $cell.exposed.spice]
    set context [dict create cell $cell corner [dict get $corner name] corner_dict $corner \
        vdd [dict get $corner vdd] header [corners::header $corner $folder] exposed $exposed \
        ports [cellnet::expose $netlist $exposed] output Q judged $judged load 0.001 table $name points 8]
    constraint::deck $context [file join $folder sweep.cir] 8
    return [list $context [spice::start $folder [file join $folder sweep.cir]]]
}

proc sweep_agrees {kind new} {
    lassign [kit_session $kind] context session
    try {
        lassign [constraint::prepare $context $session $kind $new 0.0186 0.0186] judge lo hi
        lassign [constraint::search $judge $lo $hi] figure
        set first ""
        set sweep {}
        for {set step -8} {$step <= 8} {incr step} {
            set x [expr {$figure + $step * 0.005}]
            set pass [dict get [{*}$judge $x] pass]
            lappend sweep $pass
            if {$pass && $first eq ""} {
                set first $x
            }
        }
    } finally {
        spice::stop $session
    }
    puts [format "%s of sg13g2_dlhq_1 at slow, capturing %d: search %.1f ps, sweep first passes at %.1f ps (%s)" \
        $kind $new [expr {$figure * 1e3}] [expr {$first * 1e3}] [join $sweep ""]]
    return [list [expr {abs($first - $figure) <= 0.005 + 1e-9}] [string match "0*1" [join $sweep ""]] \
        [expr {[string first 10 [join $sweep ""]] < 0}]]
}

test constraint-setup-sweep "the setup search agrees with a 5 ps sweep within one step" -body {
    sweep_agrees setup 1
} -result {1 1 1}

test constraint-hold-sweep "the hold search agrees with a 5 ps sweep within one step" -body {
    sweep_agrees hold 1
} -result {1 1 1}

cleanupTests
