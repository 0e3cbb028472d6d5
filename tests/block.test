# Block flow tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases blocks]
cd $root
source [file join $root layout pin_access.tcl]
source [file join $root blocks flow rows.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(FLOW_HOME)]} {
    set env(FLOW_HOME) /opt/orfs/flow
}
set scratch [file join $root build tests blocks]
file delete -force $scratch
file mkdir $scratch

set lefs [list views/lef/tilco_inv_2.lef views/lef/tilco_celem2_1.lef views/lef/tilco_dicelatch_1.lef]
set widths [rows::widths $lefs 480]

proc fill {netlist sites} {
    rows::fill [rows::instances [file join $::cases $netlist]] $::widths $sites
}

# Fixed placement
test block-widths "cell widths come from the LEF in sites" -body {
    list [dict get $widths tilco_inv_2] [dict get $widths tilco_celem2_1] [dict get $widths tilco_dicelatch_1]
} -result {4 11 38}

test block-fill-exact "two rows of 15 sites are filled in the netlist's order" -body {
    fill exact.v 15
} -result {{{c0 tilco_celem2_1 0} {i0 tilco_inv_2 11}} {{i1 tilco_inv_2 0} {c1 tilco_celem2_1 4}}}

test block-fill-overfull "an instance that runs past the row's end is refused" -body {
    fill overfull.v 14
} -returnCodes error -result "row 0 cannot be filled exactly: 11 of 14 sites are used, and i0 (tilco_inv_2, 4 sites) does not fit"

test block-fill-short "a last row that ends short is refused" -body {
    fill short.v 15
} -returnCodes error -result "row 1 cannot be filled exactly: the last instances use 11 of 15 sites"

test block-fill-unknown "a cell that no LEF holds is refused" -body {
    fill unknown_cell.v 15
} -returnCodes error -result "instance i0: cell nokit_inv_1 is in no LEF file"

test block-netlist-garbled "a garbled instance line is refused, naming the file" -body {
    fill garbled.v 15
} -returnCodes error -match glob -result "*garbled.v: cannot read 'tilco_celem2_1 c0 (.A(a), .B(a),'"

test block-netlist-missing "a missing netlist is refused, naming the file" -body {
    fill nosuch.v 15
} -returnCodes error -match glob -result "*nosuch.v: no such netlist"

test block-central-fills "the central block's netlist fills five rows of 60 sites" -body {
    llength [rows::fill [rows::instances blocks/central/central.v] $widths 60]
} -result 5

test block-central-fresh "the committed central netlist is the one its generator writes" -body {
    exec tclsh blocks/central/pipeline.tcl [file join $scratch central.v]
    set handle [open [file join $scratch central.v] r]
    set fresh [read $handle]
    close $handle
    set handle [open blocks/central/central.v r]
    set committed [read $handle]
    close $handle
    expr {$fresh eq $committed}
} -result 1

# Merge of the routed DEF with the cells' GDS
proc merge {def lefs} {
    global env scratch
    set code [catch {exec klayout -b -r blocks/flow/merge.py -rd def_file=$def -rd lefs=$lefs \
        -rd gds=$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
        -rd layer_map=$env(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map \
        -rd output=[file join $scratch merged.gds] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code [string trim $output]]
}
set tech_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

test block-merge-def-missing "a missing DEF stops the merge, naming the file" -body {
    merge [file join $cases nosuch.def] $tech_lef
} -result [list 1 "error: [file join $cases nosuch.def]: no such DEF file"]

test block-merge-def-garbled "a DEF cut short stops the merge, naming the file" -body {
    merge [file join $cases garbled.def] $tech_lef
} -result [list 1 "error: [file join $cases garbled.def]: garbled DEF: no END DESIGN"]

test block-merge-lef-missing "a missing LEF stops the merge, naming the file" -body {
    merge [file join $cases two_cells.def] [list $tech_lef views/lef/nosuch.lef]
} -result {1 {error: views/lef/nosuch.lef: no such LEF file}}

test block-merge-lef-garbled "a garbled LEF stops the merge, naming the file" -body {
    lassign [merge [file join $cases two_cells.def] [list $tech_lef [file join $cases garbled.lef]]] code output
    list $code [string match "error: *garbled.lef: cannot read LEF: *" $output]
} -result {1 1}

test block-merge-cell-missing "a component whose cell no GDS holds stops the merge" -body {
    merge [file join $cases two_cells.def] [list $tech_lef {*}$lefs]
} -result [list 1 "error: [file join $cases two_cells.def]: component cell tilco_celem2_1 is in no GDS file"]

cleanupTests
