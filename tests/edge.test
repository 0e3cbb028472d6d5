# Edge strike tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root inject nodes.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set scratch [file join $root build tests edge]
file delete -force $scratch
file mkdir $scratch

# Strike timing
test edge-peak "the strike current peaks 92.4 ps after its start" -body {
    format %.1f [expr {[edge::peak_ns] * 1e3}]
} -result 92.4

test edge-peak-numeric "the peak time matches a numeric search of Eq. (1)" -body {
    set best 0.0
    set at 0.0
    for {set step 1} {$step < 4000} {incr step} {
        set t [expr {$step * 1e-4}]
        set value [expr {exp(-$t / 0.2) - exp(-$t / 0.05)}]
        if {$value > $best} {
            set best $value
            set at $t
        }
    }
    expr {abs($at - [edge::peak_ns]) < 2e-4}
} -result 1

# Strike items: toward the old value, both ways where old and new agree
test edge-items "each net is pushed toward its old value, a net that does not change both ways" -body {
    set context [dict create vdd 1.2]
    set items [edge::items $context {x y ck} {{x y}} {x 1.2 y 0.0 ck 0.0} {x 0.0 y 1.2 ck 0.0}]
    lmap item $items {dict get $item name}
} -result {{x up} {y down} {ck up} {ck down} {x+y up+down}}

# Verdict
test edge-verdict-missing "a missing stated figure is an error" -body {
    edge::verdict "" {} {}
} -returnCodes error -result "the spec file states no hardened setup for this corner and D edge"

test edge-stated-missing "the spec file's figure is looked up by corner and edge" -body {
    set spec [dict create hardened_setup [dict create typ_1p20V_25C [dict create rise 0.5 fall 0.6 run x]]]
    list [edge::stated $spec typ_1p20V_25C fall] [edge::stated $spec slow_1p08V_125C rise]
} -result {0.6 {}}

# The edge check on the extracted DICE latch at the typical corner, every
# struck net in the set: stated figures found by make compare, and copies
# 30 % short and 30 % long
puts "extracting tilco_dicelatch_1 for the edge checks"
exec make -s build/extracted/tilco_dicelatch_1.spice >@stdout 2>@stderr
proc dice_context {name stated} {
    foreach corner [corners::read] {
        if {[dict get $corner name] eq "typ_1p20V_25C"} break
    }
    set dir [file join $::scratch $name]
    file mkdir $dir
    set options [bench::options tilco_dicelatch_1 [list tilco_dicelatch_1 \
        -netlist build/extracted/tilco_dicelatch_1.spice -header [corners::header $corner $dir] \
        -dir $dir -vdd 1.2 -corner typ_1p20V_25C -jobs [pool::cores]]]
    set context [bench::setup $options]
    if {$stated ne ""} {
        dict set context spec hardened_setup typ_1p20V_25C \
            [dict create rise [lindex $stated 0] fall [lindex $stated 1] run test]
    } else {
        dict unset context spec hardened_setup
    }
    return $context
}

proc dice_check {name scale} {
    set spec [spec::read cells/tilco_dicelatch_1/tilco_dicelatch_1.yaml]
    set stated {}
    foreach edge {rise fall} {
        lappend stated [expr {[dict get $spec hardened_setup typ_1p20V_25C $edge] * $scale}]
    }
    set context [dice_context $name $stated]
    return [edge::check $context [bench::struck_nets $context] {} 109.5]
}

test edge-dice-stated "at the stated figure every strike recovers, and at 0.9 times it one fails" -body {
    dict values [dice_check stated 1.0]
} -result {0 1 0 1}

test edge-dice-short "a figure 30 % too short fails" -body {
    set figures [dice_check short 0.7]
    list [expr {[dict get $figures edge_misses_rise] > 0}] [expr {[dict get $figures edge_misses_fall] > 0}]
} -result {1 1}

test edge-dice-long "a figure 30 % too long fails the tightness check" -body {
    set figures [dice_check long 1.3]
    list [dict get $figures edge_misses_rise] [dict get $figures edge_tight_rise] \
        [dict get $figures edge_misses_fall] [dict get $figures edge_tight_fall]
} -result {0 0 0 0}

test edge-dice-missing "the check stops when the spec file states no figure" -body {
    set context [dice_context missing ""]
    edge::check $context [bench::struck_nets $context] {} 109.5
} -returnCodes error -match glob -result "*states no hardened setup at typ_1p20V_25C for D rise"

cleanupTests
