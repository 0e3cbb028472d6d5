# Ring rule deck tests

package require tcltest
package require json
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases rings]
cd $root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set scratch [file join $root build tests rings]
file delete -force $scratch
file mkdir $scratch

# Draw every test layout once
puts "drawing the ring deck's test layouts"
exec klayout -b -r [file join $cases generate.py] -rd out=$scratch >@stdout 2>@stderr

# Run the deck on one layout; returns the exit code, the printed lines and
# the report, which is empty when the deck wrote none
proc deck {layout {spec ringcase.yaml} {cdl ringcase.cdl}} {
    global cases scratch runs

    # Reuse a run with the same inputs, because KLayout takes about 2 s
    # to start
    set key [list $layout $spec $cdl]
    if {[dict exists $runs $key]} {
        return [dict get $runs $key]
    }
    set report [file join $scratch [file rootname $layout].[file rootname $spec].[file rootname $cdl].json]
    file delete $report
    set gds [expr {[file pathtype $layout] eq "absolute" ? $layout : [file join $scratch $layout.gds]}]
    set code [catch {exec klayout -b -r rules/rings.drc -rd gds=$gds \
        -rd spec=[file join $cases $spec] -rd cdl=[file join $cases $cdl] -rd report=$report 2>@1} output]
    if {$code} {
        set code [lindex $::errorCode 2]
    }
    set data {}
    if {[file readable $report]} {
        set handle [open $report r]
        set data [json::json2dict [read $handle]]
        close $handle
    }
    dict set runs $key [list $code $output $data]
    return [list $code $output $data]
}
set runs {}

# Rules that the deck says fail
proc failing {output} {
    set rules {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+): fail: } $line -> rule]} {
            lappend rules $rule
        }
    }
    return [lsort -unique $rules]
}

proc verdict {layout args} {
    lassign [deck $layout {*}$args] code output
    return [list $code [failing $output]]
}

proc ring_of {data instance} {
    foreach ring [dict get $data rings] {
        if {[dict get $ring instance] eq $instance} {
            return $ring
        }
    }
    error "no ring $instance in the report"
}

# Least distance between two sets of boxes, each {x1 y1 x2 y2}
proc least_distance {first second} {
    set best {}
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
            set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
            set distance [expr {hypot($dx, $dy)}]
            if {$best eq "" || $distance < $best} {
                set best $distance
            }
        }
    }
    return $best
}

# Drawn drain boxes of one case, by node
proc drawn_drains {case} {
    set handle [open [file join $::scratch drains.txt] r]
    set drains {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq $case} {
            dict lappend drains [lindex $line 1] [lrange $line 2 5]
        }
    }
    close $handle
    return $drains
}

# Rings
test rings-pass "closed, strapped rings around both rows pass every rule" -body {
    verdict ring_pass
} -result {0 {}}

test rings-ptap-open "a ptap1 ring opened by one gap fails ring.n" -body {
    lassign [verdict ptap_open] code rules
    list $code [expr {"ring.n" in $rules}]
} -result {1 1}

test rings-ntap-open "an ntap1 ring opened by one gap fails ring.p" -body {
    lassign [verdict ntap_open] code rules
    list $code [expr {"ring.p" in $rules}]
} -result {1 1}

test rings-report "the report names each ring, its guards and its contacts" -body {
    lassign [deck ring_pass] code output data
    set ring [ring_of $data RN]
    list [dict get $data status] [llength [dict get $data rings]] [dict get $ring tap] \
        [dict get $ring guards] [llength [dict get $ring contacts]]
} -result {pass 2 ptap1 {X Xb} 4}

# The generator puts the ring's left edge at 0.185 and its right edge 0.70
# past the devices (0.885 + 0.81 + 2.0 + 0.81 = 4.505), so its corner
# contacts are 5.205 - 0.185 - 0.30 = 4.72 um apart along the far bar
test rings-gap-by-hand "the largest contact gap equals the corner-to-corner distance drawn" -body {
    lassign [deck ring_pass] code output data
    list [dict get [ring_of $data RN] largest_gap_um] [dict get [ring_of $data RP] largest_gap_um]
} -result {4.72 4.72}

# Ring contacts
test rings-bare "a ring whose own bars carry no contact fails ring.tie" -body {
    lassign [deck ptap_bare] code output
    list $code [failing $output] [string match "*RN carries no contact on its own bars*" $output]
} -result {1 ring.tie 1}

test rings-unstrapped "contacts on a ring's bars that Metal1 does not join to the rail fail ring.tie" -body {
    lassign [deck ptap_unstrapped] code output
    list $code [failing $output] [string match "*not joined by Metal1 to VSS*" $output]
} -result {1 ring.tie 1}

test rings-pitch-edge "corner contacts exactly 6.00 um apart pass" -body {
    verdict pitch_edge
} -result {0 {}}

test rings-pitch-past "corner contacts 6.01 um apart fail ring.tie" -body {
    lassign [deck pitch_past] code output
    list $code [failing $output] [string match "*RN has contacts 6.010 um apart*" $output]
} -result {1 ring.tie 1}

test rings-pitch-first "the larger gap first along the bar fails" -body {
    lassign [deck pitch_first] code output data
    list $code [failing $output] [dict get [ring_of $data RN] largest_gap_um]
} -result {1 ring.tie 6.01}

test rings-pitch-last "the larger gap last along the bar fails" -body {
    lassign [deck pitch_last] code output data
    list $code [failing $output] [dict get [ring_of $data RN] largest_gap_um]
} -result {1 ring.tie 6.01}

# Pair spacing
foreach spec {ringcase.yaml ringcase_reversed.yaml} order {X-Xb Xb-X} {
    test rings-pair-edge-$order "a pair exactly 1.44 um apart passes, nodes $order" -body {
        lassign [deck pair_edge $spec] code output data
        list $code [dict get [lindex [dict get $data pairs] 0] spacing_um]
    } -result {0 1.44}

    test rings-pair-close-$order "a pair 1.43 um apart fails pair.space, nodes $order" -body {
        lassign [deck pair_close $spec] code output data
        list $code [failing $output] [dict get [lindex [dict get $data pairs] 0] spacing_um]
    } -result {1 pair.space 1.43}
}

test rings-pair-nmos-closer "the nearer NMOS drains set the spacing" -body {
    lassign [deck pair_nmos_closer] code output data
    list $code [dict get [lindex [dict get $data pairs] 0] spacing_um]
} -result {1 1.43}

test rings-pair-pmos-closer "the nearer PMOS drains set the spacing" -body {
    lassign [deck pair_pmos_closer] code output data
    list $code [dict get [lindex [dict get $data pairs] 0] spacing_um]
} -result {1 1.43}

test rings-pair-drawn "a diagonal pair's spacing equals the distance of its drawn drains" -body {
    lassign [deck pair_diagonal] code output data
    set drains [drawn_drains pair_diagonal]
    set drawn [least_distance [dict get $drains X] [dict get $drains Xb]]
    set measured [dict get [lindex [dict get $data pairs] 0] spacing_um]
    list $code [failing $output] [format %.3f $drawn] [expr {abs($measured - $drawn) < 0.001}]
} -result {1 pair.space 1.432 1}

# Rings against the spec file and the netlist
test rings-missing "a ring of the spec file missing from the layout fails ring.match" -body {
    lassign [verdict ntap_missing] code rules
    list $code [expr {"ring.match" in $rules}]
} -result {1 1}

test rings-extra "two rings where the spec file names one fail ring.match" -body {
    lassign [deck ptap_split] code output
    list $code [failing $output] [regexp -all {is not a ring of the spec file} $output]
} -result {1 ring.match 2}

test rings-split "two rings that the spec file and the netlist both name pass" -body {
    verdict ptap_split ringcase_split.yaml ringcase_split.cdl
} -result {0 {}}

test rings-netlist-extra "a tap instance of the netlist that is no ring or tie fails ring.match" -body {
    lassign [deck ring_pass ringcase.yaml ringcase_extra_tap.cdl] code output
    list $code [failing $output] [string match "*RRX (ptap1)*" $output]
} -result {1 ring.match 1}

test rings-netlist-missing "a ring that the netlist lacks fails ring.match" -body {
    verdict ring_pass ringcase.yaml ringcase_no_rp.cdl
} -result {1 ring.match}

# Inputs that cannot be judged
test rings-spec-missing "a missing spec file fails" -body {
    lassign [deck ring_pass nosuch.yaml] code output data
    list $code [string match "*nosuch.yaml: no such spec file*" $output] [dict get $data status]
} -result {2 1 error}

test rings-spec-garbled "a garbled spec file fails" -body {
    lassign [deck ring_pass ringcase_garbled.yaml] code output
    list $code [string match "*ringcase_garbled.yaml: garbled YAML*" $output]
} -result {2 1}

test rings-netlist-absent "a missing netlist fails" -body {
    lassign [deck ring_pass ringcase.yaml nosuch.cdl] code output
    list $code [string match "*nosuch.cdl: no such netlist*" $output]
} -result {2 1}

test rings-layout-absent "a missing layout fails" -body {
    lassign [deck nosuch] code output
    list $code [string match "*nosuch.gds: no such layout*" $output]
} -result {2 1}

test rings-label-missing "a storage node without a Metal1 label fails" -body {
    lassign [deck label_missing] code output
    list $code [string match "*node X has no Metal1 label*" $output]
} -result {2 1}

test rings-layer-missing "a missing layer fails" -body {
    lassign [deck nwell_missing] code output
    list $code [string match "*layer NWell is missing*" $output]
} -result {2 1}

# The library's first ringed cell, drawn from its script in a scratch tree
test rings-celem "tilco_celem2_1 passes, its corner contacts 4.61 um apart" -body {
    set tree [file join $scratch tree]
    file delete -force $tree
    file mkdir $tree
    foreach path {Makefile layout common cells} {
        file copy -force $path $tree
    }
    exec make -C $tree -s build/gds/tilco_celem2_1.gds build/cdl/tilco_celem2_1.cdl 2>@1
    set gds [file join $tree build gds tilco_celem2_1.gds]
    set spec [file join $root cells tilco_celem2_1 tilco_celem2_1.yaml]
    set cdl [file join $tree build cdl tilco_celem2_1.cdl]
    set report [file join $scratch celem.json]
    set code [catch {exec klayout -b -r rules/rings.drc -rd gds=$gds -rd spec=$spec -rd cdl=$cdl -rd report=$report 2>@1}]
    set handle [open $report r]
    set data [json::json2dict [read $handle]]
    close $handle

    # Rings from 0.185 to 5.095 (the cell script), so the far bar's
    # corner contacts are 5.095 - 0.185 - 0.30 = 4.61 um apart
    list $code [dict get [ring_of $data RN] largest_gap_um] [dict get [ring_of $data RP] largest_gap_um]
} -result {0 4.61 4.61}

cleanupTests
