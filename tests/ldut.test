# LDUT latch study tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases ldut]
cd $root
source [file join $root common spec.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests ldut]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Devices of a netlist as sorted lines of terminals, model and sizes,
# without instance names
proc devices {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {![regexp {^[XxMm]} $line] || [regexp {tap1} $line]} {
            continue
        }
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        lappend result [join [lsearch -all -inline -not -regexp $words {^(ng|m)=}]]
    }
    return [lsort $result]
}

test ldut-readings-fresh "the committed study netlists are those that their generators write" -body {
    set dir [file join $scratch readings]
    file mkdir $dir
    foreach path [glob -directory $cases *.tcl] {
        file copy -force $path $dir
    }
    foreach path [glob -directory $dir *.tcl] {
        if {[file tail $path] ne "devices.tcl"} {
            exec tclsh $path
        }
    }
    set stale {}
    foreach path [glob -directory $dir *.spice *.yaml] {
        set committed [file join $cases [file tail $path]]
        if {![file exists $committed] || [slurp $committed] ne [slurp $path]} {
            lappend stale [file tail $path]
        }
    }
    foreach path [glob -directory $cases *.spice *.yaml] {
        if {![file exists [file join $dir [file tail $path]]]} {
            lappend stale [file tail $path]
        }
    }
    lsort $stale
} -result {}

test ldut-schematic-is-chosen "the schematic of tilco_ldutlatch_1 holds the devices of the chosen write-path circuit" -body {
    exec make -s build/cdl/tilco_ldutlatch_1.cdl 2>@1
    set schematic [devices build/cdl/tilco_ldutlatch_1.cdl]
    set chosen [devices [file join $cases ldut_ci_faster.spice]]
    list [llength $schematic] [expr {$schematic eq $chosen}]
} -result {78 1}

test ldut-spec-pairs "the spec file declares the ten pairs of S1 to S5, each pair once" -body {
    set spec [spec::read cells/tilco_ldutlatch_1/tilco_ldutlatch_1.yaml]
    set keys [lsort -unique [lmap pair [dict get $spec pairs] {join [lsort $pair] -}]]
    list [llength [dict get $spec pairs]] [llength $keys]
} -result {10 10}

# Pair bench on a reading at the typical corner
proc reading_pairs {reading} {
    global cases scratch env
    set header [file join $scratch typ.spice]
    set handle [open $header w]
    puts $handle ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt\n.temp 25\n.param vdd=1.2"
    close $handle
    set code [catch {exec tclsh inject/pairs.tcl $reading -spec [file join $cases $reading.yaml] \
        -netlist [file join $cases $reading.spice] -header $header -dir [file join $scratch $reading] \
        -vdd 1.2 -corner typ -charge 109.5 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [join [lsearch -all -inline -regexp [split $output \n] {^(error|recovered_pct|not recovered)}] \n]
    return [list $code $output]
}

test ldut-reading-a "reading A stops at its control runs, because S3 floats in hold" -body {
    lassign [reading_pairs ldut_reading_a] code output
    list $code [regexp {ldut_reading_a: state Q\d D\d fails the unstruck (control|10.0 ms hold) run: S3 at} $output]
} -result {1 1}

test ldut-reading-b "reading B recovers half of the pairs" -body {
    lassign [reading_pairs ldut_reading_b] code output
    list $code [regexp {recovered_pct = 50.0} $output] \
        [regexp {not recovered: <S1,S2> <S1,S4> <S2,S4> <S3,S5> <S2,S3>} $output]
} -result {0 1 1}

test ldut-repair-from-q "the repair with S3 fed from Q loses the pairs that flip S3 with S2 or S5" -body {
    lassign [reading_pairs ldut_repair_q] code output
    list $code [regexp {recovered_pct = 80.0} $output] [regexp {not recovered: <S3,S5> <S2,S3>} $output]
} -result {0 1 1}

test ldut-repair "the repair recovers every pair" -body {
    lassign [reading_pairs ldut_repair] code output
    list $code [regexp {recovered_pct = 100.0} $output] [regexp {tolerated_pct = 100.0} $output]
} -result {0 1 1}

test ldut-contention "the contention write-path circuit of the first schematic recovers every pair" -body {
    lassign [reading_pairs ldut_x54q] code output
    list $code [regexp {recovered_pct = 100.0} $output] [regexp {tolerated_pct = 100.0} $output]
} -result {0 1 1}

test ldut-chosen "the chosen contention-free circuit recovers every pair" -body {
    lassign [reading_pairs ldut_ci_faster] code output
    list $code [regexp {recovered_pct = 100.0} $output] [regexp {tolerated_pct = 100.0} $output]
} -result {0 1 1}

# Schematic generator
test ldut-schematic-generated "the committed schematic is the generator's output from the chosen deck" -body {
    set path [file join $scratch generated.sch]
    exec tclsh cells/tilco_ldutlatch_1/schematic.tcl [file join $cases ldut_ci_faster.spice] $path
    set handle [open $path r]
    set built [read $handle]
    close $handle
    set handle [open cells/tilco_ldutlatch_1/tilco_ldutlatch_1.sch r]
    set committed [read $handle]
    close $handle
    expr {$built eq $committed}
} -result 1

test ldut-schematic-garbled "a deck whose device line cannot be read stops the generator" -body {
    set deck [file join $scratch garbled.spice]
    set handle [open $deck w]
    puts $handle ".subckt nokit D GATE Q VDD VSS\nXM1 Q D VSS VSS nokit_nmos w=0.42u l=0.13u\n.ends"
    close $handle
    exec tclsh cells/tilco_ldutlatch_1/schematic.tcl $deck [file join $scratch garbled.sch]
} -returnCodes error -match glob -result "*cannot read device line 'XM1 Q D VSS VSS nokit_nmos*"

test ldut-schematic-missing "a missing deck stops the generator" -body {
    exec tclsh cells/tilco_ldutlatch_1/schematic.tcl [file join $scratch nokit.spice] [file join $scratch missing.sch]
} -returnCodes error -match glob -result "*no study deck*nokit.spice*"

cleanupTests
