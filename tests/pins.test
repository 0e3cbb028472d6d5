# Pin access tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. layout pin_access.tcl]

set cases [file join [file dirname [info script]] cases lef]

proc crossings_of {file} {
    return [lindex [pin_access::check $file] 2]
}

# Every committed abstract of a cell
foreach file [lsort [glob -nocomplain views/lef/tilco_*.lef]] {
    if {[file tail $file] eq "tilco_site.lef"} continue
    test pins-[file rootname [file tail $file]] "every pin of [file tail $file] is reachable" -body {
        pin_access::check $file
        return ok
    } -result ok
}

test pins-views-present "committed abstracts are found" -body {
    expr {[llength [glob -nocomplain views/lef/tilco_*.lef]] >= 3}
} -result 1

# OpenROAD reads the technology LEF, the site and every cell abstract
test pins-read-lef-quiet "OpenROAD reads every committed abstract without a warning" -body {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set script [file join [makeDirectory lef_read] read.tcl]
    set handle [open $script w]
    puts $handle "read_lef [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]"
    puts $handle "read_lef views/lef/tilco_site.lef"
    foreach file [lsort [glob views/lef/tilco_*.lef]] {
        if {[file tail $file] ne "tilco_site.lef"} {
            puts $handle "read_lef $file"
        }
    }
    close $handle
    set output [exec openroad -no_init -exit $script 2>@1]
    set cells [regexp -all {created 1 library cells} $output]
    set warnings [regexp -all -inline -line {^.*(WARNING|ERROR).*$} $output]
    list [expr {$cells >= 3}] $warnings
} -result {1 {}}

# Landing size
test pins-exact "a landing exactly 0.29 by 0.21 passes" -body {
    crossings_of $cases/exact.lef
} -result {{0.72 2.1}}

test pins-narrow-x "a landing 0.01 too narrow fails" -body {
    pin_access::check $cases/narrow_x.lef
} -returnCodes error -match glob -result "*case_narrow_x/A holds no Via1 landing*"

test pins-narrow-y "a landing 0.005 too low fails" -body {
    pin_access::check $cases/narrow_y.lef
} -returnCodes error -match glob -result "*case_narrow_y/A holds no Via1 landing*"

test pins-pieces "a landing made of two abutting rectangles passes" -body {
    crossings_of $cases/pieces.lef
} -result {{0.72 2.1}}

test pins-off-track "a landing beside the track crossing fails" -body {
    pin_access::check $cases/off_track.lef
} -returnCodes error -match glob -result "*no Via1 landing*"

# Clearance to other Metal1
test pins-clear-exact "other Metal1 exactly 0.18 away passes" -body {
    crossings_of $cases/clear_exact.lef
} -result {{0.72 2.1}}

test pins-clear-short "other Metal1 0.17 away fails" -body {
    pin_access::check $cases/clear_short.lef
} -returnCodes error -match glob -result "*case_clear_short/A holds no Via1 landing*"

# Either crossing blocked, in both orders
test pins-first-blocked "the upper crossing serves when the lower is blocked" -body {
    crossings_of $cases/first_blocked.lef
} -result {{0.72 2.52}}

test pins-second-blocked "the lower crossing serves when the upper is blocked" -body {
    crossings_of $cases/second_blocked.lef
} -result {{0.72 2.1}}

# Bad input
test pins-missing "a missing LEF fails" -body {
    pin_access::check $cases/no_such_file.lef
} -returnCodes error -match glob -result "*no such LEF file"

test pins-garbled-number "a LEF with a word for a number fails" -body {
    pin_access::check $cases/garbled_number.lef
} -returnCodes error -match glob -result "*'abc' is not a number"

test pins-garbled-size "a LEF with a broken SIZE fails" -body {
    pin_access::check $cases/garbled_size.lef
} -returnCodes error -match glob -result "*cannot read 'SIZE 1.920 5.040 ;'"

test pins-cut-short "a LEF cut short fails" -body {
    pin_access::check $cases/cut_short.lef
} -returnCodes error -match glob -result "*has no END"

test pins-not-lef "a file that is no LEF fails" -body {
    pin_access::check $cases/not_lef.lef
} -returnCodes error -match glob -result "*no MACRO"

cleanupTests
