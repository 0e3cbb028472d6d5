# Spec file reader tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. common spec.tcl]

set cases [file join [file dirname [info script]] cases spec]
set netlist $cases/case_cell.cdl

proc check {name} {
    spec::check $::cases/$name/case_cell.yaml $::netlist
}

test spec-good "a complete spec file is read" -body {
    set data [check good]
    list [dict get $data storage] [dict get $data pairs] [llength [dict get $data rings]]
} -result {{Y Yb} {{Y Yb}} 2}

test spec-yes-no "node names Y and N stay names, not booleans" -body {
    dict get [check yes_no] storage
} -result Y

test spec-missing "a missing spec file fails" -body {
    spec::check $cases/good/no_such_cell.yaml $netlist
} -returnCodes error -match glob -result "*no_such_cell.yaml: no such spec file"

test spec-garbled "garbled YAML fails" -body {
    check garbled
} -returnCodes error -match glob -result "*case_cell.yaml: garbled YAML*"

test spec-tab "a tab in the indent fails and does not hang" -body {
    check tab
} -returnCodes error -match glob -result "*garbled YAML: tab character*"

test spec-unknown-key "an unknown key fails" -body {
    check unknown_key
} -returnCodes error -match glob -result "*unknown key 'drive'"

test spec-missing-key "a missing key fails" -body {
    check missing_key
} -returnCodes error -match glob -result "*missing key 'ties'"

test spec-no-node "a storage node that the schematic lacks fails" -body {
    check no_node
} -returnCodes error -match glob -result "*storage node Zb is not a net of*case_cell.cdl"

test spec-no-ring "a ring instance that the schematic lacks fails" -body {
    check no_ring
} -returnCodes error -match glob -result "*ring or tie RP2 is not an instance of*"

test spec-wrong-tap "a ring of the wrong tap kind fails" -body {
    check wrong_tap
} -returnCodes error -match glob -result "*RN is a ptap1 in*not a ntap1"

test spec-sensitive "a ring may guard a sensitive node that is not stored" -body {
    set data [check sensitive]
    list [dict get $data storage] [dict get $data sensitive]
} -result {Y Yb}

test spec-unguarded "a ring that guards a node neither stored nor sensitive fails" -body {
    check unguarded
} -returnCodes error -match glob -result "*ring RP guards n1, which is neither a storage nor a sensitive node"

test spec-no-netlist "a missing netlist fails" -body {
    spec::check $cases/good/case_cell.yaml $cases/no_such.cdl
} -returnCodes error -match glob -result "*no such netlist"

# Spec files of the library against their schematic netlists
foreach file [lsort [glob -nocomplain cells/*/*.yaml]] {
    set cell [file rootname [file tail $file]]
    test spec-$cell "$cell spec file reads" -body {
        dict get [spec::read $file] cell
    } -result $cell
}

# No transistor across a declared pair (review R19)
test spec-pair-channel-case "a hold gate from one node of a pair to the other is found" -body {
    spec::pair_channels [spec::read $cases/pair_channel/case_latch.yaml] $cases/pair_channel/case_latch.cdl
} -result {{MM4 joins S1 and S2 through its channel}}

test spec-pair-channel-missing "a missing netlist is an error" -body {
    spec::pair_channels [spec::read $cases/pair_channel/case_latch.yaml] $cases/pair_channel/nokit.cdl
} -returnCodes error -match glob -result "*nokit.cdl: no such netlist"

foreach path [lsort [glob -nocomplain [file join [file dirname [info script]] .. cells * *.yaml]]] {
    set cell [file rootname [file tail $path]]
    set cdl [file join [file dirname [info script]] .. views cdl $cell.cdl]
    test spec-pair-channel-$cell "no transistor of $cell joins the two nodes of a declared pair" -body {
        spec::pair_channels [spec::read $path] $cdl
    } -result {}
}

cleanupTests
