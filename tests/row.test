# Row table tests

package require tcltest
package require json
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root common row.tcl]
set scratch [file join $root build tests row]
file delete -force $scratch
file mkdir $scratch
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc write_table {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Reader
test row-read "the committed table gives the row, one list figure and its section" -body {
    set table [row::read]
    list [row::get $table row] [row::get $table nrow] [dict get $table site section]
} -result {5.04 {0.71 1.45} {Tracks and pins}}

test row-missing "a missing table is an error" -body {
    row::read [file join $::scratch none.txt]
} -returnCodes error -match glob -result "no row table *none.txt"

test row-no-section "a figure without its section is an error that names the line" -body {
    row::read [write_table nosection.txt "site 0.48 Tracks and pins\nrow 5.04"]
} -returnCodes error -match glob -result "*nosection.txt:2: cannot read 'row 5.04'*"

test row-no-value "a figure without a value is an error" -body {
    row::read [write_table novalue.txt "site Tracks and pins"]
} -returnCodes error -match glob -result "*novalue.txt:1: cannot read*"

test row-twice "a figure given twice is an error" -body {
    row::read [write_table twice.txt "site 0.48 Tracks and pins\nsite 0.50 Tracks and pins"]
} -returnCodes error -match glob -result "*twice.txt:2: site is given twice"

test row-unknown "asking for a figure the table lacks is an error" -body {
    row::get [row::read] nokit_pitch
} -returnCodes error -result "the row table has no nokit_pitch"

test row-sections "every figure names a section heading of doc/template.rst" -body {
    set handle [open doc/template.rst r]
    set lines [split [read $handle] \n]
    close $handle
    set headings {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[-=]{3,}$} $next] && [string length $next] == [string length $line]} {
            lappend headings $line
        }
    }
    set missing {}
    dict for {name entry} [row::read] {
        if {[dict get $entry section] ni $headings} {
            lappend missing "$name ([dict get $entry section])"
        }
    }
    set missing
} -result {}

# Row figures are typed once: no source file but the table repeats the
# row height, the Metal1 track or the site
test row-typed-once "no source file outside the table types a row figure" -body {
    set found {}
    foreach path [split [string trim [exec git -C $root ls-files]] \n] {
        if {[string match tests/cases/* $path] || $path in {common/row.txt tests/row.test}} {
            continue
        }
        if {![regexp {\.(tcl|drc|rb|py|sdc|toml|yaml)$|(^|/)Makefile$} $path]} {
            continue
        }
        # Generated views name their generator and are checked by rebuilding
        if {[string match views/* $path]} {
            continue
        }
        set handle [open [file join $root $path] r]
        set number 0
        foreach line [split [read $handle] \n] {
            incr number
            if {[regexp {(^|[^0-9.])(5\.04|0\.42|0\.48)([^0-9]|$)} $line]} {
                lappend found "$path:$number"
            }
        }
        close $handle
    }
    set found
} -result {}

# A template change is one edit: change the row height in a copy of the
# tree and rebuild the layout, the ring deck and the track file there
proc changed_tree {} {
    set dir [file join $::scratch tree]
    file delete -force $dir
    file mkdir $dir
    foreach path {Makefile layout common cells rules doc signoff} {
        file copy [file join $::root $path] $dir
    }
    set path [file join $dir common row.txt]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regsub -line {^row\s+5\.04(\s)} $text {row              5.46\1} text]} {
        error "no row height in the table"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $dir
}
puts "building tilco_celem2_1 and the track file on a 5.46 um row"
set tree [changed_tree]
set tree_build [catch {exec make -C $tree -s build/gds/tilco_celem2_1.gds build/cdl/tilco_celem2_1.cdl \
    build/openroad/tracks.tcl build/lef/tilco_site.lef 2>@1} tree_output]

test row-follow-layout "the layout and the site follow the row height" -body {
    if {$tree_build} {
        error $tree_output
    }
    set handle [open $tree/build/lef/tilco_celem2_1.lef r]
    set cell [read $handle]
    close $handle
    set handle [open $tree/build/lef/tilco_site.lef r]
    set site [read $handle]
    close $handle
    list [regexp {SIZE 5\.280 BY 5\.460 ;} $cell] [regexp {SIZE 0\.48 BY 5\.46 ;} $site]
} -result {1 1}

test row-follow-tracks "the track file checks rows of the new height" -body {
    if {$tree_build} {
        error $tree_output
    }
    set handle [open $tree/build/openroad/tracks.tcl r]
    set text [read $handle]
    close $handle
    list [regexp {microns_to_dbu 5\.46\]} $text] [regexp {microns_to_dbu 5\.04} $text]
} -result {1 0}

test row-follow-deck "the ring deck reads the new row and passes the rebuilt C-element" -body {
    if {$tree_build} {
        error $tree_output
    }
    set report [file join $::scratch celem.json]
    exec klayout -b -r [file join $tree rules rings.drc] -rd gds=$tree/build/gds/tilco_celem2_1.gds \
        -rd spec=$tree/cells/tilco_celem2_1/tilco_celem2_1.yaml -rd cdl=$tree/build/cdl/tilco_celem2_1.cdl \
        -rd report=$report
    set handle [open $report r]
    set data [json::json2dict [read $handle]]
    close $handle
    list [dict get $data limits row_um] [dict get $data status]
} -result {5.46 pass}

test row-deck-garbled "the ring deck stops on a garbled row table" -body {
    set dir [file join $::scratch garbled]
    file delete -force $dir
    file mkdir $dir/rules $dir/common
    file copy rules/rings.drc $dir/rules
    write_table garbled.txt "row 5.04"
    file copy [file join $::scratch garbled.txt] $dir/common/row.txt
    set code [catch {exec klayout -b -r $dir/rules/rings.drc -rd gds=build/gds/tilco_celem2_1.gds \
        -rd spec=cells/tilco_celem2_1/tilco_celem2_1.yaml -rd cdl=build/cdl/tilco_celem2_1.cdl 2>@1} output]
    list $code [string match "*row.txt:1: cannot read 'row 5.04'*" $output]
} -result {1 1}

test row-tracks-missing-lef "the track generator stops without a technology LEF" -body {
    exec tclsh layout/tracks.tcl [file join $::scratch tracks.tcl] [file join $::scratch nokit.lef]
} -returnCodes error -match glob -result "*no technology LEF*nokit.lef*"

cleanupTests
