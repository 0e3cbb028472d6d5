# Recovery time read from a written waveform

# Read the arguments: wrdata file, supply, band share, start and step in ns,
# and each net with its right value (0 or 1)
if {[llength $argv] < 6} {
    puts stderr "usage: tclsh recovery_wave.tcl WAVE VDD LIMIT FROM_NS STEP_NS NET=RIGHT ..."
    exit 2
}
lassign $argv path vdd limit from step
set right {}
foreach word [lrange $argv 5 end] {
    lassign [split $word =] net value
    dict set right [string tolower $net] $value
}

# Read the columns by their header names
set handle [open $path r]
set lines [split [string trim [read $handle]] \n]
close $handle
set names [string tolower [lindex $lines 0]]
if {[lindex $names 0] ne "time"} {
    error "$path: the first column is not time"
}
set columns {}
dict for {net value} $right {
    set column [lsearch -exact $names "v($net)"]
    if {$column < 0} {
        error "$path: no column v($net)"
    }
    dict set columns $net $column
}
set rows {}
foreach line [lrange $lines 1 end] {
    set row [regexp -all -inline {\S+} $line]
    if {[llength $row] != [llength $names]} {
        error "$path: cannot read line '$line'"
    }
    lappend rows $row
}
puts "read [llength $rows] time points of [dict size $right] nets from $path"

# Sample each net at every step by linear interpolation
set samples {}
set index 0
set end [expr {[lindex $rows end 0] * 1e9}]
for {set k 0} {$from + $k * $step <= $end + 1e-9} {incr k} {
    set time [expr {$from + $k * $step}]
    while {$index < [llength $rows] - 2 && [lindex $rows $index+1 0] * 1e9 < $time} {
        incr index
    }
    set before [lindex $rows $index]
    set after [lindex $rows $index+1]
    set t0 [expr {[lindex $before 0] * 1e9}]
    set t1 [expr {[lindex $after 0] * 1e9}]
    set share [expr {$t1 > $t0 ? min(1.0, max(0.0, ($time - $t0) / ($t1 - $t0))) : 0.0}]
    set out {}
    dict for {net column} $columns {
        set v0 [lindex $before $column]
        set v1 [lindex $after $column]
        set level [expr {$v0 + $share * ($v1 - $v0)}]
        if {abs($level - [dict get $right $net] * $vdd) > $limit * $vdd} {
            lappend out $net
        }
    }
    lappend samples $time $out
}

# Print the last step with a net outside its band
set last {}
foreach {time out} $samples {
    if {[llength $out]} {
        set last [list $time $out]
    }
}
if {[llength [lindex $samples end]]} {
    puts "not recovered: [join [lindex $samples end] {, }] outside the band at [format %.3f [lindex $samples end-1]] ns"
    exit 1
}
if {$last eq ""} {
    puts "every net inside its band at every step"
    puts "recovery_ns = 0"
} else {
    lassign $last time out
    puts "last step outside the band: [format %.3f $time] ns, [join $out {, }]"
    puts [format "recovery_ns = %.4f" [expr {$time - $from}]]
}
