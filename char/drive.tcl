# Latch drive and pin charge

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join $char_dir .. common generated.tcl]

namespace eval drive {
    # Input ramp, 0 to 100 %, and the window after the edge in which a
    # write must land and the source currents settle
    variable ramp_ps 50
    variable settle_ns 4.0

    # Share of the supply that a judged node may stray from its new value
    variable limit 0.1

    # Edge start, after the release of the preset state, and time step limit
    variable start_ns 0.5
    variable tmax_ps 5

    # Ideal write of the preset states
    variable preset_ns 10.0

    # Loads on Q for the charge on D; a D pin that drives Q shows in the second
    variable charge_loads_ff {1 20}

    # GATE cycle: low for half the period, then high again
    variable period_ns 8.0

    # A current at the end of a window may carry on for the window's length
    # only within this share of the window's charge
    variable settled_share 0.01

    variable driver sg13g2_inv_1
    variable kit_cell sg13g2_dlhq_1
    variable reference [file join $::char_dir kit_drive.txt]

    # Transparent window of GATE in the timer, and the input's arrival in it
    variable sta_command {sta -no_init -exit}
    variable sta_period_ns 40.0
    variable sta_input_ns 1.0
}

proc drive::usage {} {
    return "usage: tclsh char/drive.tcl CELL ?-spec FILE? ?-netlist FILE? ?-header FILE? ?-dir DIR? ?-vdd V? ?-corner NAME? ?-jobs N? ?-reference FILE?, or tclsh char/drive.tcl -write-reference FILE"
}

# Options of the bench; defaults come from signoff's environment
proc drive::options {arguments} {
    global env
    variable reference
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error [usage]
    }
    set options [dict create cell $cell spec {} netlist {} header {} dir {} vdd {} corner {} \
        jobs {} reference $reference]
    set rest [lrange $arguments 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest flag]
        if {$flag ni {-spec -netlist -header -dir -vdd -corner -jobs -reference}} {
            error "$cell: unknown option $flag"
        }
        if {![llength $rest]} {
            error "$cell: $flag needs a value"
        }
        set rest [lassign $rest value]
        dict set options [string range $flag 1 end] $value
    }

    # Take defaults from signoff's environment
    foreach {key variable} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR
            vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {[dict get $options $key] eq "" && [info exists env($variable)]} {
            dict set options $key $env($variable)
        }
    }
    foreach key {netlist header dir vdd corner} {
        if {[dict get $options $key] eq ""} {
            error "$cell: no $key given (-$key, or signoff's environment)"
        }
    }
    if {![string is double -strict [dict get $options vdd]] || [dict get $options vdd] <= 0} {
        error "$cell: supply '[dict get $options vdd]' is not a voltage"
    }
    if {[dict get $options spec] eq ""} {
        set own cells/$cell/$cell.yaml
        set kit [file join $::char_dir .. common kit $cell.yaml]
        dict set options spec [expr {[file exists $own] ? $own : $kit}]
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [expr {[info exists env(TILCO_JOBS)] ? $env(TILCO_JOBS) : [pool::cores]}]
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "$cell: jobs '[dict get $options jobs]' is not a count"
    }
    if {![file readable [dict get $options header]]} {
        error "$cell: no corner header [dict get $options header]"
    }
    foreach key {dir header netlist} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# Kit netlist of the inverter, written alone, so that a kit cell under test
# is not defined twice
proc drive::inverter {kit dir} {
    variable driver
    if {![file readable $kit]} {
        error "no kit netlist $kit"
    }
    set netlist [cellnet::read $kit $driver]
    set pins {}
    foreach pin {A Y VDD VSS} {
        lappend pins $pin [cellnet::find $netlist $pin]
    }
    file mkdir $dir
    set path [file join $dir $driver.spice]
    set handle [open $path w]
    puts $handle "* $driver from $kit"
    puts $handle ".subckt $driver [join [dict get $netlist ports]]"
    puts $handle [join [dict get $netlist body] \n]
    puts $handle ".ends"
    close $handle
    return [dict create path $path ports [dict get $netlist ports] pins $pins]
}

proc drive::kit_netlist {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Read the spec file, the netlist and the kit inverter
proc drive::setup {options} {
    set cell [dict get $options cell]
    set dir [dict get $options dir]
    file mkdir $dir
    set spec [spec::read [dict get $options spec]]
    if {[dict get $spec cell] ne $cell} {
        error "$cell: spec file [dict get $options spec] is for [dict get $spec cell]"
    }
    if {[dict get $spec inputs] ne {D GATE} || [llength [dict get $spec outputs]] != 1} {
        error "$cell: the bench needs inputs D GATE and one output"
    }
    set netlist [cellnet::read [dict get $options netlist] $cell]
    set exposed [file join $dir $cell.exposed.spice]
    set ports [cellnet::expose $netlist $exposed]
    set pins {}
    foreach pin [concat [dict get $spec inputs] [dict get $spec outputs] VDD VSS] {
        set net [cellnet::find $netlist $pin]
        if {[lsearch -exact [dict get $netlist ports] $net] < 0} {
            error "$cell: $pin is not a port of [dict get $options netlist]"
        }
        dict set pins $pin $net
    }
    dict set pins Q [dict get $pins [lindex [dict get $spec outputs] 0]]

    # Find the judged nets: outputs and storage nodes
    set judged {}
    foreach node [concat [dict get $spec outputs] [dict get $spec storage]] {
        lappend judged [cellnet::find $netlist $node]
    }
    set corner [dict get $options corner]
    lassign [char::grid $drive::driver [dict create name $corner]] slews loads
    if {[catch {inverter [kit_netlist] $dir} inverter]} {
        error "$cell: $inverter"
    }
    return [dict create cell $cell corner $corner vdd [dict get $options vdd] \
        header [dict get $options header] dir $dir spec $spec exposed $exposed ports $ports \
        pins $pins judged [lsort -unique $judged] load_ff [expr {[lindex $loads 0] * 1e3}] \
        inverter $inverter jobs [dict get $options jobs]]
}

# Judged nets more than the limit away from their new rails
proc drive::wrong {voltages targets vdd} {
    variable limit
    set wrong {}
    dict for {net target} $targets {
        set voltage [dict get $voltages $net]
        if {abs($voltage - $target * $vdd) > $limit * $vdd} {
            lappend wrong [format "%s at %.3f V" $net $voltage]
        }
    }
    return $wrong
}

# Written: every judged net within the limit of its new rail
proc drive::written {voltages targets vdd} {
    return [expr {![llength [wrong $voltages $targets $vdd]]}]
}

# Deck lines shared by every run: the cell, its supplies and Q's load
proc drive::preamble {context title} {
    set lines [list "* $title" ".include [dict get $context header]" \
        ".include [dict get $context exposed]" \
        "xdut [join [dict get $context ports]] [dict get $context cell]" \
        "vvdd [dict get $context pins VDD] 0 [dict get $context vdd]" \
        "vvss [dict get $context pins VSS] 0 0" \
        "cload [dict get $context pins Q] 0 {load}"]
    return $lines
}

# Parameters and .ic of a preset state for every net that no source drives
proc drive::preset_lines {context driven} {
    set parameters {}
    set conditions {}
    set index 0
    foreach net [dict get $context ports] {
        incr index
        if {[lsearch -nocase -exact $driven $net] >= 0} {
            continue
        }
        lappend parameters "ic$index=0"
        lappend conditions "v($net)={ic$index}"
    }
    if {![llength $parameters]} {
        return {}
    }
    return [list ".param [join $parameters]" ".ic [join $conditions]"]
}

proc drive::preset_commands {context driven voltages} {
    set commands {}
    set index 0
    foreach net [dict get $context ports] {
        incr index
        if {[lsearch -nocase -exact $driven $net] < 0} {
            lappend commands [format "alterparam ic%d=%.6g" $index [dict get $voltages $net]]
        }
    }
    return $commands
}

# Write a deck and start a session on it
proc drive::session {context folder deck lines} {
    file mkdir $folder
    set path [file join $folder $deck]
    spice::write $path $lines
    if {[catch {spice::start $folder $path} channel]} {
        error "[dict get $context cell]: $deck: $channel"
    }
    return $channel
}

# Run commands in a session; an error names the cell and the step and
# ends the session
proc drive::run {context channel step commands {may_fail {}}} {
    if {[catch {spice::values [spice::send $channel [join $commands \n] $may_fail]} values]} {
        spice::stop $channel
        error "[dict get $context cell]: $step: $values"
    }
    return $values
}

proc drive::value {context channel values name step} {
    if {[catch {spice::value $values $name} value]} {
        spice::stop $channel
        error "[dict get $context cell]: $step: $value"
    }
    return $value
}

# Both stored values, written by an ideal source on D with GATE high;
# returns the voltage of every net by level. A cell that the inverter cannot
# write has both states as operating points, so every other run starts
# from one of these through .ic.
proc drive::preset {context folder} {
    variable preset_ns
    variable tmax_ps
    set pins [dict get $context pins]
    set vdd [dict get $context vdd]
    set lines [preamble $context "preset states of [dict get $context cell]"]
    lappend lines ".param load=[dict get $context load_ff]f level=0" \
        "vd [dict get $pins D] 0 {level*$vdd}" "vgate [dict get $pins GATE] 0 $vdd"
    set channel [session $context $folder preset.cir $lines]
    set result {}
    foreach level {0 1} {
        set step "preset with D at $level"
        set commands [list "alterparam level=$level" "reset" \
            [format "tran 1p %.4fn 0 20p" [expr {$preset_ns + 0.01}]]]
        set index 0
        foreach net [dict get $context ports] {
            lappend commands "meas tran tb_net[incr index] find v($net) at=${preset_ns}n"
        }
        lappend commands "destroy all"
        set values [run $context $channel $step $commands]
        set voltages {}
        set index 0
        foreach net [dict get $context ports] {
            dict set voltages $net [value $context $channel $values tb_net[incr index] $step]
        }

        # Check every judged net on a rail, and Q at the level of D
        set targets {}
        foreach net [dict get $context judged] {
            dict set targets $net [expr {[dict get $voltages $net] > $vdd / 2.0}]
        }
        dict set targets [dict get $pins Q] $level
        set wrong [wrong $voltages $targets $vdd]
        if {[llength $wrong]} {
            spice::stop $channel
            error "[dict get $context cell]: an ideal source with D at $level and GATE high leaves [join $wrong {, }]"
        }
        dict set result $level [dict create voltages $voltages targets $targets]
    }
    spice::stop $channel
    return $result
}

# Write through the kit inverter, GATE high: per Q edge, whether every
# judged net lands within the limit of its new rail within the settle time
# of the input's 50 % point, and the delay
proc drive::through_inverter {context presets folder} {
    variable ramp_ps
    variable settle_ns
    variable start_ns
    variable tmax_ps
    variable driver
    set pins [dict get $context pins]
    set vdd [dict get $context vdd]
    set half [expr {$vdd / 2.0}]
    set inverter [dict get $context inverter]
    set map [dict create [dict get $inverter pins A] tb_in [dict get $inverter pins Y] [dict get $pins D] \
        [dict get $inverter pins VDD] [dict get $pins VDD] [dict get $inverter pins VSS] [dict get $pins VSS]]
    set terminals [lmap port [dict get $inverter ports] {dict get $map $port}]
    set ramp [expr {$ramp_ps * 1e-3}]
    set driven [list [dict get $pins GATE] [dict get $pins VDD] [dict get $pins VSS]]
    set lines [preamble $context "[dict get $context cell] driven by $driver"]
    lappend lines ".include [dict get $inverter path]" \
        ".param load=[dict get $context load_ff]f from=0 to=1" \
        "xdrive [join $terminals] $driver" "vgate [dict get $pins GATE] 0 $vdd" \
        [format "vin tb_in 0 PWL(0 {from*%g} %gn {from*%g} %gn {to*%g})" $vdd $start_ns $vdd \
            [expr {$start_ns + $ramp}] $vdd] \
        {*}[preset_lines $context $driven]
    set channel [session $context $folder write.cir $lines]

    set judge_at [expr {$start_ns + $ramp / 2.0 + $settle_ns}]
    set result {}
    foreach edge {rise fall} {
        set new [expr {$edge eq "rise"}]
        set old [expr {1 - $new}]
        set step "write of Q $edge through $driver"
        set input_edge [expr {$new ? "fall" : "rise"}]
        set commands [preset_commands $context $driven [dict get $presets $old voltages]]
        lappend commands "alterparam from=$new" "alterparam to=$old" "reset" \
            [format "tran 1p %.4fn 0 %dp" [expr {$judge_at + 0.01}] $tmax_ps] \
            "meas tran tb_delay trig v(tb_in) val=$half $input_edge=1 targ v([dict get $pins Q]) val=$half $edge=1"
        set index 0
        foreach net [dict get $context judged] {
            incr index
            lappend commands "meas tran tb_before$index find v($net) at=${start_ns}n" \
                [format "meas tran tb_after%d find v(%s) at=%.4fn" $index $net $judge_at]
        }
        lappend commands "destroy all"
        set values [run $context $channel $step $commands tb_delay]
        set before {}
        set after {}
        set index 0
        foreach net [dict get $context judged] {
            incr index
            dict set before $net [value $context $channel $values tb_before$index $step]
            dict set after $net [value $context $channel $values tb_after$index $step]
        }

        # Check that the old value is held at the edge
        set wrong [wrong $before [dict get $presets $old targets] $vdd]
        if {[llength $wrong]} {
            spice::stop $channel
            error "[dict get $context cell]: $step: the old value is not held at the edge: [join $wrong {, }]"
        }
        set written [written $after [dict get $presets $new targets] $vdd]
        set missed [wrong $after [dict get $presets $new targets] $vdd]
        set delay {}
        if {$written} {
            set delay [expr {[value $context $channel $values tb_delay $step] * 1e12}]
            if {$delay <= 0} {
                spice::stop $channel
                error "[dict get $context cell]: $step: delay $delay ps is not positive"
            }
        }
        dict set result $edge [dict create written $written delay $delay missed $missed]
    }
    spice::stop $channel
    return $result
}

# Charge that an ideal ramp source draws over one window; errors when its
# current has not settled 0.1 ns before the window's end, which is clear of
# the next edge
proc drive::window_charge {context channel values name step} {
    variable settled_share
    variable settle_ns
    set charge [value $context $channel $values tb_q_$name $step]
    set tail [value $context $channel $values tb_i_$name $step]
    if {abs($tail) * $settle_ns * 1e-9 > $settled_share * max(abs($charge), 1e-18)} {
        spice::stop $channel
        error [format "%s: %s: the source current is still %.3g A near the end of the %g ns window" \
            [dict get $context cell] $step $tail $settle_ns]
    }
    return $charge
}

# Charge on D over each edge from an ideal source, GATE high or low, at
# each load on Q, in fF of the swing
proc drive::d_charge {context presets folder {gate_level 1}} {
    variable ramp_ps
    variable settle_ns
    variable start_ns
    variable tmax_ps
    variable charge_loads_ff
    set pins [dict get $context pins]
    set vdd [dict get $context vdd]
    set ramp [expr {$ramp_ps * 1e-3}]
    set driven [list [dict get $pins D] [dict get $pins GATE] [dict get $pins VDD] [dict get $pins VSS]]
    set lines [preamble $context "charge on D of [dict get $context cell]"]
    lappend lines ".param load=1f from=0 to=1" "vgate [dict get $pins GATE] 0 [expr {$gate_level * $vdd}]" \
        [format "vd %s 0 PWL(0 {from*%g} %gn {from*%g} %gn {to*%g})" [dict get $pins D] $vdd \
            $start_ns $vdd [expr {$start_ns + $ramp}] $vdd] \
        {*}[preset_lines $context $driven]
    set channel [session $context $folder charge.cir $lines]
    set end [expr {$start_ns + $settle_ns}]
    set result {}
    foreach load $charge_loads_ff {
        foreach edge {rise fall} {
            set new [expr {$edge eq "rise"}]
            set step "charge on D $edge with $load fF on Q, GATE at $gate_level"
            set commands [preset_commands $context $driven [dict get $presets [expr {1 - $new}] voltages]]
            lappend commands "alterparam load=${load}f" "alterparam from=[expr {1 - $new}]" \
                "alterparam to=$new" "reset" [format "tran 1p %.4fn 0 %dp" [expr {$end + 0.01}] $tmax_ps] \
                "meas tran tb_q_d integ i(vd) from=${start_ns}n to=${end}n" \
                [format "meas tran tb_i_d find i(vd) at=%.4fn" [expr {$end - 0.1}]] "destroy all"
            set values [run $context $channel $step $commands]
            set charge [window_charge $context $channel $values d $step]
            dict set result $edge $load [expr {abs($charge) / $vdd * 1e15}]
        }
    }
    spice::stop $channel
    return $result
}

# GATE low then high again with D held at each level: the charge on each
# GATE edge in fF of the swing, and the energy of the cycle in fJ. The
# GATE source is counted as a driver fed from VDD, which draws the supply
# times the charge it delivers while GATE rises.
proc drive::gate_cycle {context presets folder} {
    variable ramp_ps
    variable start_ns
    variable period_ns
    variable tmax_ps
    set pins [dict get $context pins]
    set vdd [dict get $context vdd]
    set ramp [expr {$ramp_ps * 1e-3}]
    set open [expr {$start_ns + $period_ns / 2.0}]
    set end [expr {$start_ns + $period_ns}]
    set driven [list [dict get $pins D] [dict get $pins GATE] [dict get $pins VDD] [dict get $pins VSS]]
    set lines [preamble $context "GATE cycle of [dict get $context cell]"]
    lappend lines ".param load=[dict get $context load_ff]f level=0" \
        "vd [dict get $pins D] 0 {level*$vdd}" \
        [format "vgate %s 0 PWL(0 %g %gn %g %gn 0 %gn 0 %gn %g)" [dict get $pins GATE] $vdd \
            $start_ns $vdd [expr {$start_ns + $ramp}] $open [expr {$open + $ramp}] $vdd] \
        {*}[preset_lines $context $driven]
    set channel [session $context $folder gate.cir $lines]
    set result {}
    foreach level {0 1} {
        set step "GATE cycle with D at $level"
        set commands [preset_commands $context $driven [dict get $presets $level voltages]]
        lappend commands "alterparam level=$level" "reset" \
            [format "tran 1p %.4fn 0 %dp" [expr {$end + 0.01}] $tmax_ps] \
            "meas tran tb_q_fall integ i(vgate) from=${start_ns}n to=${open}n" \
            [format "meas tran tb_i_fall find i(vgate) at=%.4fn" [expr {$open - 0.1}]] \
            "meas tran tb_q_rise integ i(vgate) from=${open}n to=${end}n" \
            [format "meas tran tb_i_rise find i(vgate) at=%.4fn" [expr {$end - 0.1}]] \
            "meas tran tb_supply integ i(vvdd) from=${start_ns}n to=${end}n"
        set index 0
        foreach net [dict get $context judged] {
            lappend commands "meas tran tb_end[incr index] find v($net) at=${end}n"
        }
        lappend commands "destroy all"
        set values [run $context $channel $step $commands]
        set fall [window_charge $context $channel $values fall $step]
        set rise [window_charge $context $channel $values rise $step]
        set supply [value $context $channel $values tb_supply $step]

        # Check that the cycle leaves the stored value
        set voltages {}
        set index 0
        foreach net [dict get $context judged] {
            dict set voltages $net [value $context $channel $values tb_end[incr index] $step]
        }
        set wrong [wrong $voltages [dict get $presets $level targets] $vdd]
        if {[llength $wrong]} {
            spice::stop $channel
            error "[dict get $context cell]: $step: the cycle leaves [join $wrong {, }]"
        }
        dict set result $level [dict create fall [expr {abs($fall) / $vdd * 1e15}] \
            rise [expr {abs($rise) / $vdd * 1e15}] \
            energy [expr {(-$supply * $vdd + max(-$rise, 0.0) * $vdd) * 1e15}]]
    }
    spice::stop $channel
    return $result
}

# Every simulated figure of one cell at one corner
proc drive::measure {context} {
    set dir [dict get $context dir]
    set cell [dict get $context cell]
    set presets [preset $context [file join $dir preset]]
    puts "$cell at [dict get $context corner]: an ideal source writes 0 and 1 with GATE high"
    set tasks [list [list drive::through_inverter $context $presets [file join $dir write]] \
        [list drive::d_charge $context $presets [file join $dir charge]] \
        [list drive::d_charge $context $presets [file join $dir charge_low] 0] \
        [list drive::gate_cycle $context $presets [file join $dir gate]]]
    lassign [pool::run $tasks [dict get $context jobs]] write charge charge_low gate
    puts "$cell at [dict get $context corner]: write, D charge and GATE cycle runs done"
    return [dict create write $write charge $charge charge_low $charge_low gate $gate]
}

# Largest D charge, GATE charge and cycle energy
proc drive::largest {results} {
    set d_charge 0.0
    dict for {edge loads} [dict get $results charge] {
        dict for {load value} $loads {
            set d_charge [expr {max($d_charge, $value)}]
        }
    }
    set gate_charge 0.0
    set energy 0.0
    dict for {level cycle} [dict get $results gate] {
        set gate_charge [expr {max($gate_charge, [dict get $cycle fall], [dict get $cycle rise])}]
        set energy [expr {max($energy, [dict get $cycle energy])}]
    }
    return [dict create d_charge_ff $d_charge gate_charge_ff $gate_charge gate_energy_fj $energy]
}

# Reference figures of the kit latch at one corner
proc drive::reference {path corner} {
    if {![file readable $path]} {
        error "no reference file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) ([a-z_]+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name figure value]
                || ![string is double -strict $value]} {
            error "$path: cannot read line '$line'"
        }
        dict set figures $name $figure $value
    }
    if {![dict exists $figures $corner]} {
        error "$path has no corner $corner"
    }
    foreach figure {d_charge_ff gate_charge_ff} {
        if {![dict exists $figures $corner $figure]} {
            error "$path has no $figure at $corner"
        }
        if {[dict get $figures $corner $figure] <= 0} {
            error "$path: $figure at $corner is not positive"
        }
    }
    return [dict get $figures $corner]
}

# Liberty files of the timer for a cell: the kit's, with the project's
# for a cell that is not the kit's; "" when the cell is in neither
proc drive::liberty_files {cell corner} {
    variable driver
    lassign [corners::kit_liberty [dict create name $corner]] kit text
    if {[string first "cell ($driver)" $text] < 0} {
        error "$kit has no $driver"
    }
    if {[string match sg13g2_* $cell]} {
        set own $kit
    } else {
        set own [file normalize views/lib/tilco_$corner.lib]
        if {![file readable $own]} {
            error "no Liberty $own"
        }
        set handle [open $own r]
        set text [read $handle]
        close $handle
    }
    if {![regexp "cell \\(\"?[string map {. \\.} $cell]\"?\\)" $text]} {
        return ""
    }
    return [lsort -unique [list $kit $own]]
}

# Transition of the 0 to 100 % ramp between the Liberty's slew thresholds
proc drive::input_transition {path edge} {
    variable ramp_ps
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach key [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge slew_derate_from_library] {
        if {![regexp "(?n)^\\s*$key\\s*:\\s*(\[0-9.\]+)\\s*;" $text -> value]} {
            error "$path gives no $key"
        }
        set values($key) $value
    }
    set share [expr {($values(slew_upper_threshold_pct_$edge) - $values(slew_lower_threshold_pct_$edge)) / 100.0}]
    return [expr {$share * $ramp_ps * 1e-3 * $values(slew_derate_from_library)}]
}

# Figures that the timer's script prints; missing or garbled ones are errors
proc drive::sta_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(sta_[a-z_]+) = (.*)$} $line -> name value]} {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $value]} {
                error "OpenSTA printed '$line'"
            }
            dict set figures $name $value
        } elseif {[regexp -nocase {^error\M} $line]} {
            error "OpenSTA: $line"
        }
    }
    foreach edge {rise fall} {
        foreach part {q d_slew d_arrival} {
            if {![dict exists $figures sta_${part}_$edge]} {
                error "OpenSTA printed no sta_${part}_$edge"
            }
        }
    }
    return $figures
}

# Inverter into the cell's D, Q into the bench's load, through OpenSTA.
# OpenSTA passes no arrival through a latch's D to Q arc while its enable
# is held by set_case_analysis ("No paths found"), so GATE is a clock whose
# high phase holds the edge, and Q's arrival is read through the open latch.
proc drive::sta {context libraries folder} {
    variable driver
    variable sta_command
    variable sta_period_ns
    variable sta_input_ns
    set cell [dict get $context cell]
    set spec [dict get $context spec]
    set output [lindex [dict get $spec outputs] 0]
    file mkdir $folder
    set verilog [file join $folder drive_top.v]
    set handle [open $verilog w]
    puts $handle [join [list "// $driver driving $cell, written by char/drive.tcl" \
        "module drive_top (in, gate, q);" "  input in;" "  input gate;" "  output q;" "  wire d;" \
        "  $driver drive (.A(in), .Y(d));" "  $cell dut (.D(d), .GATE(gate), .$output\(q));" \
        "endmodule"] \n]
    close $handle

    set kit [lindex [corners::kit_liberty [dict create name [dict get $context corner]]] 0]
    set lines [list "# $driver driving $cell"]
    foreach library $libraries {
        lappend lines "read_liberty $library"
    }
    lappend lines "read_verilog $verilog" "link_design drive_top" \
        "set_cmd_units -time ns -capacitance pF" \
        [format "create_clock -name gate -period %g -waveform {0 %g} \[get_ports gate\]" \
            $sta_period_ns [expr {$sta_period_ns / 2.0}]] \
        "set_input_delay $sta_input_ns -clock gate \[get_ports in\]" \
        "set_output_delay 0 -clock gate \[get_ports q\]" \
        [format "set_input_transition -rise %.6g \[get_ports in\]" [input_transition $kit rise]] \
        [format "set_input_transition -fall %.6g \[get_ports in\]" [input_transition $kit fall]] \
        [format "set_load %.6g \[get_ports q\]" [expr {[dict get $context load_ff] * 1e-3}]] \
        "foreach edge {rise fall} \{" \
        "    set ends \[find_timing_paths -through \[get_pins dut/$output\] -\$\{edge\}_to \[get_ports q\] -path_delay max\]" \
        "    if {\[llength \$ends\] != 1} { continue }" \
        "    set arrival \[get_property \[lindex \[get_property \[lindex \$ends 0\] points\] end\] arrival\]" \
        "    puts \"sta_q_\$edge = \[expr {\$arrival - $sta_input_ns}\]\"" \
        "    puts \"sta_d_slew_\$edge = \[get_property \[get_pins dut/D\] slew_max_\$edge\]\"" \
        "    puts \"sta_d_arrival_\$edge = \[expr {\[get_property \[get_pins dut/D\] arrival_max_\$edge\] - $sta_input_ns}\]\"" \
        "\}"
    set script [file join $folder drive.sta.tcl]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec {*}$sta_command $script 2>@1} output]} {
        error "$cell: OpenSTA on $script failed: [spice::tail $output]"
    }
    set handle [open [file join $folder drive.sta.log] w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^warning\M} $line]} {
            puts "OpenSTA: $line"
        }
    }
    if {[catch {sta_figures $output} figures]} {
        error "$cell: $figures (log [file join $folder drive.sta.log])"
    }
    return $figures
}

# Largest difference of the timer from the bench over both edges, in
# percent of the bench delay
proc drive::difference {bench timer} {
    set worst 0.0
    foreach edge {rise fall} {
        set delay [dict get $bench $edge]
        set worst [expr {max($worst, abs([dict get $timer $edge] - $delay) / $delay * 100.0)}]
    }
    return $worst
}

proc drive::main {arguments} {
    if {[lindex $arguments 0] eq "-write-reference"} {
        if {[llength $arguments] != 2} {
            error [usage]
        }
        write_reference [lindex $arguments 1]
        return
    }
    set started [clock milliseconds]
    set options [options $arguments]
    set context [setup $options]
    set cell [dict get $context cell]
    set corner [dict get $context corner]
    set reference [reference [dict get $options reference] $corner]
    set libraries [liberty_files $cell $corner]
    puts [format "%s at %s: D driven by %s of the kit netlist, %g ps ramp, %g fF on Q (smallest load of the %s delay grid)" \
        $cell $corner $drive::driver $drive::ramp_ps [dict get $context load_ff] $drive::driver]

    set results [measure $context]

    # Print the write through the inverter; an edge that is not written
    # has no delay figure
    set write [dict get $results write]
    set delays {}
    foreach edge {rise fall} {
        puts "written_$edge = [dict get $write $edge written]"
    }
    foreach edge {rise fall} {
        if {[dict get $write $edge written]} {
            set delay [dict get $write $edge delay]
            dict set delays $edge $delay
            puts [format "delay_%s_ps = %.1f" $edge $delay]
        } else {
            puts [format "delay_%s_ps: none, %g ns after the edge %s" $edge $drive::settle_ns \
                [join [dict get $write $edge missed] {, }]]
        }
    }

    # Print the pin charges and the cycle energy
    dict for {edge loads} [dict get $results charge] {
        dict for {load value} $loads {
            puts [format "d_charge_%s_%gf_ff = %.3f" $edge $load $value]
        }
    }
    dict for {edge loads} [dict get $results charge_low] {
        dict for {load value} $loads {
            puts [format "d_charge_gate_low_%s_%gf_ff = %.3f" $edge $load $value]
        }
    }
    dict for {level cycle} [dict get $results gate] {
        foreach edge {rise fall} {
            puts [format "gate_charge_%s_d%d_ff = %.3f" $edge $level [dict get $cycle $edge]]
        }
        puts [format "gate_energy_d%d_fj = %.3f" $level [dict get $cycle energy]]
    }
    set largest [largest $results]
    puts "GATE cycle: $drive::period_ns ns period, low for half of it, energy from VDD and from the GATE source"
    dict for {name value} $largest {
        puts [format "%s = %.3f" $name $value]
    }

    # Compare with the kit latch
    puts [format "d_charge_ratio = %.2f" [expr {[dict get $largest d_charge_ff] / [dict get $reference d_charge_ff]}]]
    puts [format "gate_charge_ratio = %.2f" [expr {[dict get $largest gate_charge_ff] / [dict get $reference gate_charge_ff]}]]

    # Time the same two cells
    if {$libraries eq ""} {
        puts "no STA run: $cell is in no Liberty file at $corner"
    } else {
        set figures [sta $context $libraries [file join [dict get $context dir] sta]]
        set timer {}
        foreach edge {rise fall} {
            dict set timer $edge [expr {[dict get $figures sta_q_$edge] * 1e3}]
            puts [format "sta_%s_ps = %.1f" $edge [dict get $timer $edge]]
            puts [format "STA %s: %s to D %.1f ps, D slew %.1f ps" $edge $drive::driver \
                [expr {[dict get $figures sta_d_arrival_$edge] * 1e3}] [expr {[dict get $figures sta_d_slew_$edge] * 1e3}]]
        }
        if {[dict size $delays] == 2} {
            puts [format "sta_diff_pct = %.1f" [difference $delays $timer]]
        } else {
            puts "sta_diff_pct: none, the bench has no delay of an edge that is not written"
        }
    }
    puts [format "bench_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Reference file of the kit latch, extracted, at every corner
proc drive::write_reference {path} {
    variable kit_cell
    set lines [list "# Generated by char/drive.tcl -write-reference (make compare) from runs at [generated::label]" \
        "# on build/extracted/$kit_cell.spice of signoff extract; edit the generator, not this file"]
    foreach corner [corners::read] {
        set name [dict get $corner name]
        set dir [file normalize [file join build drive reference $name]]
        file delete -force $dir
        file mkdir $dir
        set netlist build/extracted/$kit_cell.spice
        if {![file readable $netlist]} {
            error "no netlist $netlist (signoff extract signoff/tilco.toml $kit_cell)"
        }
        set options [options [list $kit_cell -netlist $netlist \
            -header [corners::header $corner $dir] -dir $dir -vdd [dict get $corner vdd] -corner $name]]
        set context [setup $options]
        set results [measure $context]
        foreach edge {rise fall} {
            if {![dict get $results write $edge written]} {
                error "$kit_cell at $name is not written through $drive::driver on Q $edge"
            }
            lappend lines [format "%s delay_%s_ps = %.6g" $name $edge [dict get $results write $edge delay]]
        }
        dict for {figure value} [largest $results] {
            lappend lines [format "%s %s = %.6g" $name $figure $value]
        }
    }
    generated::write $path [join $lines \n]
}

pool::as_script [info script] {drive::main $argv}
