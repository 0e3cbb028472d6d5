# Characteriser tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char characterise.tcl]
source [file join $root char verilog.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Value of one table of a cell's Liberty at grid indices
proc table_value {liberty cell table {when {}} {slew_index 0} {load_index 0}} {
    set text [verilog::cell_text [slurp $liberty] $cell]
    foreach group [regexp -all -inline {(?:timing|internal_power) \(\) \{.*?\n      \}} $text] {
        if {$when ne "" && [string first "when : \"$when\";" $group] < 0} {
            continue
        }
        if {[string first "$table (" $group] >= 0} {
            set pattern [format {%s \([^)]*?\) \{.*?values \((.*?)\);} $table]
            regexp $pattern $group -> values
            set row [split [string trim [lindex [regexp -all -inline {"[^"]*"} $values] $slew_index] \"] ,]
            return [string trim [lindex $row $load_index]]
        }
    }
    error "no $table table in $cell"
}

# Picks and limits

test char-slowest-first "the slower side state is kept when it comes first" -body {
    set slow [dict create delay {{0.3 0.5}} slew {{0.03 0.05}} energy {{3 5}}]
    set fast [dict create delay {{0.2 0.4}} slew {{0.02 0.04}} energy {{2 4}}]
    char::slowest [list $slow $fast]
} -result {delay {{0.3 0.5}} slew {{0.03 0.05}} energy {{3 5}}}

test char-slowest-second "the slower side state is kept when it comes second, point by point" -body {
    set first [dict create delay {{0.2 0.5}} slew {{0.02 0.05}} energy {{2 5}}]
    set second [dict create delay {{0.3 0.4}} slew {{0.03 0.04}} energy {{3 4}}]
    char::slowest [list $first $second]
} -result {delay {{0.3 0.5}} slew {{0.03 0.05}} energy {{3 5}}}

test char-settled-inside "an output 1.9 % of the supply short of its rail has settled" -body {
    list [char::settled [expr {1.2 * 0.981}] rise 1.2] [char::settled [expr {1.2 * 0.019}] fall 1.2]
} -result {1 1}

test char-settled-past "an output 2.1 % of the supply short of its rail has not settled" -body {
    list [char::settled [expr {1.2 * 0.979}] rise 1.2] [char::settled [expr {1.2 * 0.021}] fall 1.2]
} -result {0 0}

test char-grid "the grid of a drive-2 cell is that of sg13g2_inv_2 at the corner" -body {
    lassign [char::grid tilco_inv_2 {name slow_1p08V_125C}] slews loads
    list [llength $slews] [lindex $slews 0] [lindex $slews end] [lindex $loads end]
} -result {7 0.0186 2.5074 0.6}

test char-grid-no-drive "a cell name without a drive fails" -body {
    char::grid tilco_inv {name typ_1p20V_25C}
} -returnCodes error -result "tilco_inv: no drive in the cell name"

test char-grid-no-corner "a corner without a kit Liberty fails" -body {
    char::grid tilco_inv_2 {name nokit_corner}
} -returnCodes error -match glob -result "tilco_inv_2: no kit Liberty *"

test char-corners-garbled "a limits file with a corner lacking its supply fails" -body {
    set path [file join $::scratch limits.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\]\nname = \"typ_1p20V_25C\"\nprocess = \"tt\"\ntemp = 25"
    close $handle
    corners::read $path
} -returnCodes error -match glob -result "*a corner without vdd"

test char-arcs-unsupported "a function the characteriser cannot handle fails, naming the cell" -body {
    char::arcs {cell nokit_nand2_1 kind combinational function "!(A&B)" inputs {A B} outputs Y}
} -returnCodes error -match glob -result "nokit_nand2_1: only a one-input buffer or inverter*"

# Missing or garbled input writes no Liberty

proc run_char {build args} {
    set code [catch {exec tclsh char/characterise.tcl -build=$build {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [lindex [split $output \n] end]
    return [list $code $output [llength [glob -nocomplain -directory $build/lib *.lib]]]
}

test char-missing-netlist "a missing extracted netlist stops the run, names the cell and writes no Liberty" -body {
    set build [file join $::scratch missing]
    file mkdir $build
    run_char $build tilco_inv_2
} -match glob -result {1 {error: tilco_inv_2: no netlist *tilco_inv_2.spice} 0}

test char-garbled-netlist "a garbled extracted netlist stops the run and writes no Liberty" -body {
    set build [file join $::scratch garbled]
    file mkdir $build/extracted
    set handle [open $build/extracted/tilco_inv_2.spice w]
    puts $handle ".subckt tilco_inv_2 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
    close $handle
    run_char $build tilco_inv_2
} -match glob -result {1 {error: tilco_inv_2: *has no .ends} 0}

test char-ngspice-error "an ngspice error names the cell, the table and the point, and no Liberty is written" -body {
    set build [file join $::scratch broken]
    file mkdir $build/extracted
    set handle [open $build/extracted/tilco_inv_2.spice w]
    puts $handle ".subckt tilco_inv_2 A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=0.74u l=0.13u\n.ends"
    close $handle
    run_char $build tilco_inv_2
} -match glob -result {1 {error: tilco_inv_2: table *, before the first *ngspice*} 0}

# Second opinions on the built Liberty

set liberty build/lib/tilco_typ_1p20V_25C.lib
puts "building the Liberty files, both corners"
exec make -s $liberty >@stdout 2>@stderr

# Hand-written deck of tilco_inv_2 at 1.2 V and 25 C: a pulse on A with
# 0.29 ns edges (0.174 ns from 20 % to 80 %) into 0.078 pF
proc hand_deck {dir load commands} {
    global env
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set deck [file join $dir hand.cir]
    set handle [open $deck w]
    puts $handle "* tilco_inv_2 by hand
.lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt
.temp 25
.include [file normalize build/extracted/tilco_inv_2.spice]
x1 in out vdd 0 tilco_inv_2
vsup vdd 0 1.2
vpulse in 0 pulse(0 1.2 1n 0.29n 0.29n 4n 10n)
cout out 0 $load
.control
set num_threads=1
$commands
.endc
.end"
    close $handle
    set output [exec sh -c "cd [list $dir] && PDK=ihp-sg13g2 ngspice -b hand.cir 2>&1"]
    set values {}
    foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict set values $name $value
    }
    return $values
}

test char-delay-second-opinion "the fall delay of tilco_inv_2 at 0.174 ns and 0.078 pF matches a hand-written deck" -body {
    set table [table_value $::liberty tilco_inv_2 cell_fall {} 2 2]
    set hand [hand_deck $::scratch/delay 0.078p "tran 1p 8n\nmeas tran fall_delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"]
    set delay [expr {[dict get $hand fall_delay] * 1e9}]
    puts [format "cell_fall: Liberty %.4f ns, hand deck %.4f ns" $table $delay]
    expr {abs($table - $delay) / $delay < 0.02}
} -result 1

test char-energy-second-opinion "the rise energy of tilco_inv_2 plus C V^2 of 0.6 pF matches the supply energy of a hand deck" -body {
    set table [table_value $::liberty tilco_inv_2 rise_power {} 2 6]
    set hand [hand_deck $::scratch/energy 0.6p "tran 1p 10n\nmeas tran charge integ i(vsup) from=5n to=10n"]
    set supply [expr {-[dict get $hand charge] * 1.2 * 1e12}]
    set load [expr {0.6 * 1.2 * 1.2}]
    puts [format "rise: C V^2 %.4f pJ, supply %.4f pJ, Liberty internal %.5f pJ" $load $supply $table]
    list [expr {abs($supply - $load) / $load < 0.05}] [expr {abs($supply - $load - $table) < 0.2 * $table}]
} -result {1 1}

test char-leakage-second-opinion "the leakage of tilco_inv_2 with A low matches an operating point" -body {
    set text [verilog::cell_text [slurp $::liberty] tilco_inv_2]
    regexp {value : ([0-9.e+-]+);\s*when : "!A&Y";} $text -> table
    set hand [hand_deck $::scratch/leakage 1f "op\nlet leak = -i(vsup)*1.2e12\nprint leak"]
    set power [dict get $hand leak]
    puts [format "leakage, A low: Liberty %.2f pW, operating point %.2f pW" $table $power]
    expr {abs($table - $power) / $power < 0.02}
} -result 1

# Verilog writer

test char-verilog-delays "the Verilog model takes the Liberty's middle delay of each edge" -body {
    set dir [file join $::scratch verilog]
    exec tclsh char/verilog.tcl $::liberty $dir tilco_inv_2
    set model [slurp $dir/tilco_inv_2.v]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $model -> rise fall
    list [expr {$rise == [table_value $::liberty tilco_inv_2 cell_rise {} 3 3]}] \
        [expr {$fall == [table_value $::liberty tilco_inv_2 cell_fall {} 3 3]}]
} -result {1 1}

test char-verilog-missing-cell "a cell missing from the Liberty fails" -body {
    exec tclsh char/verilog.tcl $::liberty [file join $::scratch verilog] tilco_ldutlatch_1
} -returnCodes error -match glob -result "*tilco_ldutlatch_1: the Liberty has no cell tilco_ldutlatch_1*"

cleanupTests
