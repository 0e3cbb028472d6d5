# Tcltest suites

package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -verbose {start pass fail error skip}
configure {*}$argv

# Count every suite's results in this process
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(passed) [expr {$::totals(passed) + $numTests(Passed)}]
    set ::totals(failed) [expr {$::totals(failed) + $numTests(Failed)}]
    set ::totals(skipped) [expr {$::totals(skipped) + $numTests(Skipped)}]
}
array set totals {passed 0 failed 0 skipped 0}

foreach file [lsort [glob -directory [configure -testdir] {*}[configure -file]]] {
    puts "suite [file tail $file]"
    if {[catch {source $file} message]} {
        puts "suite [file tail $file] failed to run: $message"
        incr totals(failed)
    }
}
puts "tcltest: $totals(passed) passed, $totals(failed) failed, $totals(skipped) skipped"
if {[info exists env(TILCO_RESULTS)]} {
    set handle [open $env(TILCO_RESULTS) w]
    puts $handle "$totals(passed) $totals(failed)"
    close $handle
}
exit [expr {$totals(failed) > 0}]
