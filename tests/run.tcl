# Test suites, rebuild and sign-off

set config [lindex $argv 0]
set results build/tests/results.txt
file mkdir build/tests
set passed 0
set failed 0

# Run one stage, print its wall time and count it
proc stage {name args} {
    global passed failed
    puts "== stage $name: $args"
    set start [clock milliseconds]
    set code [catch {exec {*}$args >@stdout 2>@stderr}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "== stage %s: %s in %.1f s" $name [expr {$code ? "failed" : "passed"}] $seconds]
    set handle [open build/tests/times.txt a]
    puts $handle [format "%s %.1f" $name $seconds]
    close $handle
    return $code
}

file delete build/tests/times.txt $results
set env(TILCO_RESULTS) $results
stage tcltest tclsh tests/all.tcl
if {[file readable $results]} {
    set handle [open $results r]
    lassign [read $handle] suite_passed suite_failed
    close $handle
    incr passed $suite_passed
    incr failed $suite_failed
} else {
    puts "tcltest wrote no results"
    incr failed
}

foreach {name command} [list \
    build [list make all] \
    rules [list make rules] \
    signoff [list signoff run $config]] {
    if {[stage $name {*}$command]} {
        incr failed
    } else {
        incr passed
    }
}

# Print the one list of what is not met yet, whole
if {[file readable signoff/pending]} {
    set handle [open signoff/pending r]
    set rows [split [string trimright [read $handle]] \n]
    close $handle
    puts "== signoff/pending: [llength $rows] rows"
    puts [join $rows \n]
} else {
    puts "no signoff/pending"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
