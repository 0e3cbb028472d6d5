# Drive bench tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases drive]
cd $root
source [file join $root char drive.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests drive]
file delete -force $scratch
file mkdir $scratch

proc drive_corner {name} {
    foreach corner [corners::read] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# Options of one cell at one corner, with the header of corners::header,
# two ngspice sessions at once
proc drive_options {cell netlist spec corner_name args} {
    set corner [drive_corner $corner_name]
    set dir [file join $::scratch $cell.$corner_name]
    file mkdir $dir
    return [list $cell -netlist $netlist -spec $spec -header [corners::header $corner $dir] \
        -dir $dir -vdd [dict get $corner vdd] -corner $corner_name -jobs 2 {*}$args]
}

# Run the bench script; returns its exit code, output and figures
proc run_drive {arguments} {
    set code [catch {exec tclsh char/drive.tcl {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [join [lrange [split $output \n] end-2 end] \n]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $output $figures]
}

# Written judge: 10 % of the supply, two nodes in both orders

test drive-judge-past-first "a node 0.1 % of the supply past the band, first of two, is not written" -body {
    drive::written {a 0.1212 b 1.2} {a 0 b 1} 1.2
} -result 0

test drive-judge-past-second "a node 0.1 % of the supply past the band, second of two, is not written" -body {
    drive::written {a 0.0 b 1.0788} {a 0 b 1} 1.2
} -result 0

test drive-judge-past-both-orders "the node past the band is named in either order" -body {
    list [drive::wrong {a 0.1212 b 1.2} {b 1 a 0} 1.2] [drive::wrong {a 0.0 b 1.0788} {b 1 a 0} 1.2]
} -result {{{a at 0.121 V}} {{b at 1.079 V}}}

test drive-judge-inside "two nodes 0.1 % of the supply inside the band are written, in both orders" -body {
    list [drive::written {a 0.1188 b 1.0812} {a 0 b 1} 1.2] [drive::written {a 0.1188 b 1.0812} {b 1 a 0} 1.2]
} -result {1 1}

# Written window: Q through an RC reaches the band just inside and just
# past 4 ns after the edge
foreach {cell expected} {rc_inside {1 1 1 1} rc_past {0 0 0 0}} {
    test drive-window-$cell "Q of $cell, through the kit inverter, is written: $expected" -body {
        set options [drive::options [drive_options $cell [file join $cases $cell.spice] \
            [file join $cases $cell.yaml] typ_1p20V_25C]]
        set context [drive::setup $options]
        set presets [drive::preset $context [file join [dict get $options dir] preset]]
        set write [drive::through_inverter $context $presets [file join [dict get $options dir] write]]
        puts "$cell: $write"
        list [dict get $write rise written] [dict get $write fall written] \
            [expr {[dict get $write rise delay] ne ""}] [expr {[dict get $write fall delay] ne ""}]
    } -result $expected
}

# Settled source current: 1 % of the window's charge over the window
test drive-settled-inside "a source current just inside the settled share passes" -body {
    drive::window_charge {cell case} none {tb_q_d -1e-14 tb_i_d 2.4e-8} d test
} -result -1e-14

test drive-settled-past "a source current just past the settled share fails" -body {
    drive::window_charge {cell case} none {tb_q_d -1e-14 tb_i_d -2.6e-8} d test
} -returnCodes error -result "case: test: the source current is still -2.6e-08 A near the end of the 4 ns window"

# Greatest figures, unequal values in both orders

test drive-largest-first "the largest D charge, GATE charge and energy are kept when they come first" -body {
    drive::largest {charge {rise {1 30.0 20 40.0} fall {1 10.0 20 20.0}}
        gate {0 {fall 9.0 rise 3.0 energy 50.0} 1 {fall 2.0 rise 1.0 energy 40.0}}}
} -result {d_charge_ff 40.0 gate_charge_ff 9.0 gate_energy_fj 50.0}

test drive-largest-second "the largest D charge, GATE charge and energy are kept when they come second" -body {
    drive::largest {charge {rise {1 10.0 20 20.0} fall {1 40.0 20 30.0}}
        gate {0 {fall 2.0 rise 1.0 energy 40.0} 1 {fall 3.0 rise 9.0 energy 50.0}}}
} -result {d_charge_ff 40.0 gate_charge_ff 9.0 gate_energy_fj 50.0}

test drive-difference-both-orders "the larger difference of the two edges is kept in either order" -body {
    list [drive::difference {rise 200.0 fall 100.0} {rise 210.0 fall 103.0}] \
        [drive::difference {rise 100.0 fall 200.0} {rise 103.0 fall 210.0}] \
        [drive::difference {rise 200.0 fall 100.0} {rise 190.0 fall 100.0}]
} -result {5.0 5.0 5.0}

# Reference file of the kit latch

test drive-reference "the committed reference gives both charges at both corners" -body {
    lmap corner {typ_1p20V_25C slow_1p08V_125C} {
        set figures [drive::reference char/kit_drive.txt $corner]
        expr {[dict get $figures d_charge_ff] > 0 && [dict get $figures gate_charge_ff] > 0}
    }
} -result {1 1}

test drive-reference-missing "a missing reference file fails" -body {
    drive::reference [file join $cases no_such_reference.txt] typ_1p20V_25C
} -returnCodes error -match glob -result "no reference file *no_such_reference.txt"

test drive-reference-corner "a reference without the corner fails" -body {
    drive::reference [file join $cases reference_one_corner.txt] slow_1p08V_125C
} -returnCodes error -match glob -result "*has no corner slow_1p08V_125C"

test drive-reference-garbled "a reference with a line that is not a figure fails" -body {
    drive::reference [file join $cases reference_garbled.txt] slow_1p08V_125C
} -returnCodes error -match glob -result "*cannot read line 'typ_1p20V_25C gate_charge_ff 2.9'"

test drive-reference-script "the bench stops on a missing reference file before it simulates" -body {
    lassign [run_drive [drive_options cap_10f [file join $cases cap_10f.spice] [file join $cases cap_10f.yaml] \
        typ_1p20V_25C -reference [file join $cases no_such_reference.txt]]] code output
    list $code [string match "*error: no reference file *" $output] [string match "*preset*" $output]
} -result {1 1 0}

# Kit netlist

test drive-kit-missing "a missing kit netlist fails" -body {
    drive::inverter [file join $cases no_such_kit.spice] $scratch
} -returnCodes error -match glob -result "no kit netlist *no_such_kit.spice"

test drive-kit-no-inverter "a kit netlist without sg13g2_inv_1 fails" -body {
    drive::inverter [file join $cases kit_without_inverter.spice] $scratch
} -returnCodes error -match glob -result "sg13g2_inv_1: *holds no subcircuit sg13g2_inv_1"

# OpenSTA output

test drive-sta-empty "OpenSTA output without the figures fails" -body {
    drive::sta_figures "OpenSTA 3.1.0\nNo paths found.\n"
} -returnCodes error -result "OpenSTA printed no sta_q_rise"

test drive-sta-one-edge "OpenSTA output with one edge only fails" -body {
    drive::sta_figures "sta_q_rise = 0.2\nsta_d_slew_rise = 0.02\nsta_d_arrival_rise = 0.03\n"
} -returnCodes error -result "OpenSTA printed no sta_q_fall"

test drive-sta-garbled "a figure of OpenSTA that is not a number fails" -body {
    drive::sta_figures "sta_q_rise = 0.2\nsta_q_fall = -nan\n"
} -returnCodes error -result "OpenSTA printed 'sta_q_fall = -nan'"

test drive-sta-error "an error line of OpenSTA fails" -body {
    drive::sta_figures "Error: 164 bad.lib line 3, syntax error\n"
} -returnCodes error -result "OpenSTA: Error: 164 bad.lib line 3, syntax error"

test drive-sta-no-output "a timer that prints nothing of its own fails" -body {
    set context [dict create cell sg13g2_dlhq_1 corner typ_1p20V_25C spec {outputs Q} load_ff 1.0]
    set saved $drive::sta_command
    set drive::sta_command echo
    try {
        drive::sta $context [drive::liberty_files sg13g2_dlhq_1 typ_1p20V_25C] [file join $scratch sta-echo]
    } finally {
        set drive::sta_command $saved
    }
} -returnCodes error -match glob -result "sg13g2_dlhq_1: OpenSTA printed no sta_q_rise*"

test drive-sta-missing-tool "a missing timer fails" -body {
    set context [dict create cell sg13g2_dlhq_1 corner typ_1p20V_25C spec {outputs Q} load_ff 1.0]
    set saved $drive::sta_command
    set drive::sta_command no_such_sta_program
    try {
        drive::sta $context [drive::liberty_files sg13g2_dlhq_1 typ_1p20V_25C] [file join $scratch sta-missing]
    } finally {
        set drive::sta_command $saved
    }
} -returnCodes error -match glob -result "sg13g2_dlhq_1: OpenSTA on * failed: *"

test drive-liberty-none "a cell in no Liberty file gets no timer" -body {
    drive::liberty_files cap_10f typ_1p20V_25C
} -result {}

test drive-transition "the 50 ps ramp is 30 ps between the kit's 20 % and 80 % thresholds" -body {
    lassign [corners::kit_liberty {name slow_1p08V_125C}] path
    list [drive::input_transition $path rise] [drive::input_transition $path fall]
} -result {0.03 0.03}

# Ideal capacitor on D

test drive-capacitor "an ideal 10 fF capacitor on D reads 10 fF within 2 % on both edges and loads" -body {
    set options [drive::options [drive_options cap_10f [file join $cases cap_10f.spice] \
        [file join $cases cap_10f.yaml] typ_1p20V_25C]]
    set context [drive::setup $options]
    set presets {}
    foreach level {0 1} {
        dict set presets $level voltages [dict create D [expr {$level * 1.2}] GATE 1.2 Q 0 VDD 1.2 VSS 0]
    }
    set charge [drive::d_charge $context $presets [file join $scratch capacitor]]
    set result {}
    foreach edge {rise fall} {
        foreach load $drive::charge_loads_ff {
            set value [dict get $charge $edge $load]
            puts [format "capacitor, D %s, %g fF on Q: %.4f fF" $edge $load $value]
            lappend result [expr {abs($value - 10.0) <= 0.2}]
        }
    }
    set result
} -result {1 1 1 1}

# Contention DICE against the kit latch at the slow corner
set dice_netlist tests/cases/dice/dice_contention.spice
set dice_spec tests/cases/dice/dice_contention.yaml

test drive-dice-contention "the contention DICE draws ten times the kit latch's charge on D, four times on GATE, and is not written" -body {
    lassign [run_drive [drive_options dice_contention $dice_netlist $dice_spec slow_1p08V_125C]] code output figures
    list $code [dict get $figures written_rise] [dict get $figures written_fall] \
        [expr {[dict get $figures d_charge_ratio] >= 10}] [expr {[dict get $figures gate_charge_ratio] >= 4}] \
        [dict exists $figures delay_rise_ps] [dict exists $figures delay_fall_ps] \
        [string match "*no STA run: dice_contention*" $output]
} -result {0 0 0 1 1 0 0 1}

# Second opinion: the extracted kit latch through the kit inverter against
# OpenSTA on the kit's Liberty, at both corners
if {![file readable build/extracted/sg13g2_dlhq_1.spice]} {
    puts "extracting sg13g2_dlhq_1 for the second opinion"
    exec signoff extract signoff/tilco.toml sg13g2_dlhq_1 >@stdout 2>@stderr
}

foreach name {typ_1p20V_25C slow_1p08V_125C} {
    test drive-kit-sta-$name "sg13g2_dlhq_1 through sg13g2_inv_1 is within 5 % of the kit's Liberty at $name" -body {
        lassign [run_drive [drive_options sg13g2_dlhq_1 build/extracted/sg13g2_dlhq_1.spice \
            common/kit/sg13g2_dlhq_1.yaml $name]] code output figures
        puts [format "bench %s and %s ps, timer %s and %s ps" [dict get $figures delay_rise_ps] \
            [dict get $figures delay_fall_ps] [dict get $figures sta_rise_ps] [dict get $figures sta_fall_ps]]
        list $code [dict get $figures written_rise] [dict get $figures written_fall] \
            [expr {[dict get $figures sta_diff_pct] <= 5.0}]
    } -result {0 1 1 1}
}

cleanupTests
