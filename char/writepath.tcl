# Write-path study of the hardened latches

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval writepath {
    # Diagonal of the kit's constraint grid, for the setup row
    variable diagonal {{0 0} {1 1} {2 2} {3 3}}

    # Variants of each latch, in the order of the tables. A variant marked
    # "spec" is the cell, whose hardened setup make compare writes into its
    # spec file; one marked "noedge" is a contention circuit whose
    # hardened-setup search would cost about 20 minutes a corner.
    variable variants {
        dice {dice_contention dice_input_stage dice_clocked dice_clocked_two dice_clocked_light dice_clocked_four}
        ldut {{ldut_x54q noedge} {ldut_x54q_buffered noedge} ldut_tg1_hold ldut_ci_probe {ldut_ci_next_s5 noedge} {ldut_ci_faster spec}}
    }
    variable cell_spec {ldut cells/tilco_ldutlatch_1/tilco_ldutlatch_1.yaml}
}

# Figures printed as "name = number" by a bench's output
proc writepath::figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+|inf|Inf)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Run one bench script on a case at a corner; its figures, or an error
# with the tail of its output
proc writepath::bench {script name netlist spec corner folder arguments} {
    file mkdir $folder
    set header [corners::header $corner $folder]
    set command [list tclsh $script $name -netlist $netlist -spec $spec -header $header \
        -dir $folder -vdd [dict get $corner vdd] -corner [dict get $corner name] {*}$arguments]
    set log [file join $folder bench.log]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        set last [lindex [lsearch -all -inline -regexp [split $text \n] {^error}] end]
        puts "[file tail $script] on $name at [dict get $corner name] failed: $last"
        return [dict create failed "[file tail $script]: [string range $last 7 end]"]
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return [figures $text]
}

# Devices and total gate width of a flat case netlist
proc writepath::size {netlist} {
    set handle [open $netlist r]
    set count 0
    set width 0.0
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^XM\S*\s.*\sw=([0-9.]+)u} $line -> w]} {
            continue
        }
        incr count
        set width [expr {$width + $w}]
    }
    close $handle
    if {!$count} {
        error "$netlist has no kit device"
    }
    return [list $count $width]
}

# Every figure of one variant at both corners
proc writepath::variant {latch variant {edge find}} {
    variable diagonal
    variable cell_spec
    set cases [file join tests cases $latch]
    set folder [file normalize [file join build writepath $variant]]

    # Reuse the figures of a run on the same case
    set saved [file join $folder figures.dict]
    set source [file join $cases $variant.spice]
    if {[file exists $saved] && [file readable $source] && [file mtime $saved] > [file mtime $source]} {
        set handle [open $saved r]
        set result [read $handle]
        close $handle
        puts "$variant: figures of the earlier run in $saved"
        return $result
    }
    file delete -force $folder
    file mkdir $folder

    # Case renamed with a drive suffix, as the characteriser wants
    set name ${variant}_1
    set netlist [file join $folder $name.spice]
    set spec [file join $folder $name.yaml]
    foreach {from to} [list [file join $cases $variant.spice] $netlist [file join $cases $variant.yaml] $spec] {
        if {![file readable $from]} {
            error "no study case $from"
        }
        set handle [open $from r]
        set text [string map [list $variant $name] [read $handle]]
        close $handle
        set handle [open $to w]
        puts -nonewline $handle $text
        close $handle
    }

    lassign [size $netlist] devices width
    set result [dict create devices $devices width $width run [generated::label]]
    set pairs [llength [dict get [spec::read $spec] pairs]]
    foreach corner [corners::read] {
        set corner_name [dict get $corner name]
        set here [file join $folder $corner_name]
        puts "$variant at $corner_name: drive bench"
        dict set result $corner_name drive [bench char/drive.tcl $name $netlist $spec $corner \
            [file join $here drive] {}]
        puts "$variant at $corner_name: node bench"
        dict set result $corner_name nodes [bench inject/nodes.tcl $name $netlist $spec $corner \
            [file join $here nodes] [expr {$edge eq "find" ? "-find-edge" : ""}]]
        if {$edge eq "spec"} {
            set stated [dict get [spec::read [dict get $cell_spec $latch]] hardened_setup $corner_name]
            dict set result $corner_name nodes hardened_setup_rise_ns [dict get $stated rise]
            dict set result $corner_name nodes hardened_setup_fall_ns [dict get $stated fall]
        }
        if {$pairs} {
            puts "$variant at $corner_name: pair bench"
            dict set result $corner_name pairs [bench inject/pairs.tcl $name $netlist $spec $corner \
                [file join $here pairs] {}]
        }
    }

    # Setup on the diagonal at both corners
    puts "$variant: setup on the diagonal of the constraint grid"
    set build [file join $folder study]
    file mkdir [file join $build extracted]
    file copy -force $netlist [file join $build extracted $name.spice]
    foreach corner [corners::read] {
        if {[catch {study::corner $name $spec $corner $build $diagonal setup} found]} {
            puts "setup of $name at [dict get $corner name] failed: $found"
            dict set result [dict get $corner name] setup_failed [lindex [split $found \n] 0]
            continue
        }
        dict set result [dict get $corner name] setup [dict get $found points]
    }
    set handle [open $saved w]
    puts $handle $result
    close $handle
    return $result
}

# Kit latch's setup at a grid point of a corner's Liberty, in ps
proc writepath::kit_setup {corner at edge} {
    set kit [lindex [corners::kit_liberty $corner] 0]
    return [compare::constraint $kit sg13g2_dlhq_1 setup_falling $edge {*}$at]
}

# Larger of the two D edges of a drive figure, as text
proc writepath::d_charge {result corner pattern} {
    set values {}
    foreach edge {rise fall} {
        set name [format $pattern $edge]
        if {![dict exists $result $corner drive $name]} {
            return "n/a"
        }
        lappend values [dict get $result $corner drive $name]
    }
    return [format %.1f [tcl::mathfunc::max {*}$values]]
}

proc writepath::figure {result corner bench name {format %.1f}} {
    if {![dict exists $result $corner $bench $name]} {
        return "n/a"
    }
    set value [dict get $result $corner $bench $name]
    if {![string is double -strict $value]} {
        return $value
    }
    return [format $format $value]
}

# Table of one latch's variants as reStructuredText
proc writepath::table {latch results source} {
    variable diagonal
    set lines [list ".. Generated by char/writepath.tcl (make study) from $source." \
        ".. Edit the generator, not this file." ""]
    foreach corner [corners::read] {
        set corner_name [dict get $corner name]
        lappend lines ".. list-table:: Write-path variants at $corner_name" "   :header-rows: 1" "" \
            "   * - variant" "     - devices" "     - gate width (um)" "     - D charge, GATE high, 1 fF / 20 fF on Q (fF)" \
            "     - D charge, GATE low (fF)" \
            "     - GATE charge (fF)" "     - written by sg13g2_inv_1" "     - D to Q through it, rise/fall (ps)" \
            "     - setup on the diagonal, rise (ps)" "     - setup on the diagonal, fall (ps)" \
            "     - hardened setup, rise/fall (ps)" "     - least critical charge (fC)" \
            "     - recovery (ns)" "     - GATE cycle energy (fJ)"
        if {$latch eq "ldut"} {
            lappend lines "     - pairs recovered (%)"
        }
        dict for {variant result} $results {
            set written [expr {[figure $result $corner_name drive written_rise %d] eq "1" &&
                [figure $result $corner_name drive written_fall %d] eq "1" ? "both" : "no"}]
            set rise {}
            set fall {}
            foreach at $diagonal {
                if {![dict exists $result $corner_name setup $at setup rise]} {
                    lappend rise "n/a"
                    lappend fall "n/a"
                    continue
                }
                lappend rise [format "%.0f (%.0f)" [expr {[dict get $result $corner_name setup $at setup rise] * 1e3}] \
                    [kit_setup $corner $at rise]]
                lappend fall [format "%.0f (%.0f)" [expr {[dict get $result $corner_name setup $at setup fall] * 1e3}] \
                    [kit_setup $corner $at fall]]
            }
            set hardened "n/a"
            if {[dict exists $result $corner_name nodes hardened_setup_rise_ns]} {
                set hardened [format "%.0f/%.0f" \
                    [expr {[dict get $result $corner_name nodes hardened_setup_rise_ns] * 1e3}] \
                    [expr {[dict get $result $corner_name nodes hardened_setup_fall_ns] * 1e3}]]
            }
            lappend lines "   * - ``$variant``" "     - [dict get $result devices]" \
                [format "     - %.2f" [dict get $result width]] \
                "     - [d_charge $result $corner_name d_charge_%s_1f_ff] / [d_charge $result $corner_name d_charge_%s_20f_ff]" \
                "     - [d_charge $result $corner_name d_charge_gate_low_%s_1f_ff]" \
                "     - [figure $result $corner_name drive gate_charge_ff]" \
                "     - $written" \
                "     - [regsub {^n/a/n/a$} "[figure $result $corner_name drive delay_rise_ps %.0f]/[figure $result $corner_name drive delay_fall_ps %.0f]" {none}]" \
                "     - [join $rise {, }]" "     - [join $fall {, }]" "     - $hardened" \
                "     - [figure $result $corner_name nodes least_fc]" \
                "     - [figure $result $corner_name nodes recovery_ns %.3f]" \
                "     - [figure $result $corner_name drive gate_energy_fj]"
            if {$latch eq "ldut"} {
                lappend lines "     - [figure $result $corner_name pairs recovered_pct]"
            }
        }
        lappend lines ""
        dict for {variant result} $results {
            if {[dict exists $result $corner_name setup_failed]} {
                lappend lines "At $corner_name, the setup search failed: [dict get $result $corner_name setup_failed] (``$variant``)." ""
            }
            foreach bench {drive nodes pairs} {
                if {[dict exists $result $corner_name $bench failed]} {
                    set message [lindex [split [dict get $result $corner_name $bench failed] ";"] 0]
                    lappend lines "At $corner_name, $message, and others (``$variant``)." ""
                }
            }
        }
    }
    return [join $lines \n]
}

# Every variant of the latches named, or of both
proc writepath::main {arguments} {
    variable variants
    set latches [expr {[llength $arguments] ? $arguments : [dict keys $variants]}]
    foreach latch $latches {
        if {![dict exists $variants $latch]} {
            error "no write-path variants for '$latch'"
        }
        set results {}
        foreach entry [dict get $variants $latch] {
            lassign $entry variant edge
            dict set results $variant [variant $latch $variant [expr {$edge eq "" ? "find" : $edge}]]
        }
        set runs [lsort -unique [lmap {variant result} $results {
            expr {[dict exists $result run] ? [dict get $result run] : "unknown"}
        }]]
        generated::write doc/generated/writepath_$latch.rst \
            [table $latch $results "runs at [join $runs {, }]"]
    }
}

pool::as_script [info script] {writepath::main $argv}
