# Upset injection bench core

set inject_dir [file dirname [file normalize [info script]]]
foreach part {spec netlist spice pool} {
    source [file join $inject_dir .. common $part.tcl]
}
source [file join $inject_dir states.tcl]
source [file join $inject_dir search.tcl]
source [file join $inject_dir recovery.tcl]

namespace eval bench {
    # Strike of Eq. (1), by role: rise and fall time constants in ps
    variable rise_ps 50
    variable fall_ps 200

    # Strike time after the start of hold, and hold end after the strike
    variable strike_ns 0.1
    variable settle_ns 4.0

    # Load on the output, and the share of the supply that a judged node
    # may stray from its right value
    variable load_ff 2.0
    variable limit 0.1

    # Long unstruck hold run
    variable long_ms 10.0

    # Delivered charge against the asked one
    variable charge_tolerance 0.01

    # Time step limit of struck and control runs
    variable tmax_ps 20

    variable supplies {VDD VSS}

    # Struck runs made so far
    variable runs 0
}

# Options of a bench script; defaults come from signoff's environment
proc bench::options {script arguments} {
    global env inject_dir
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "usage: tclsh $script CELL ?-spec FILE? ?-netlist FILE? ?-header FILE? ?-dir DIR? ?-vdd V? ?-nodes LIST? ?-every-state? ?-edge? ?-find-edge? ?-jobs N? ?-charge FC? ?-corner NAME? ?-extra {NODE:NODE ...}?"
    }
    set options [dict create cell $cell spec {} netlist {} header {} dir {} vdd {} \
        nodes {} every 0 jobs {} charge {} corner {} edge {} extra {}]
    set rest [lrange $arguments 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest flag]
        switch -- $flag {
            -spec - -netlist - -header - -dir - -vdd - -nodes - -jobs - -charge - -corner - -extra {
                if {![llength $rest]} {
                    error "$cell: $flag needs a value"
                }
                set rest [lassign $rest value]
                dict set options [string range $flag 1 end] $value
            }
            -every-state {
                dict set options every 1
            }
            -edge {
                dict set options edge check
            }
            -find-edge {
                dict set options edge find
            }
            default {
                error "$cell: unknown option $flag"
            }
        }
    }

    # Defaults from signoff's environment
    foreach {key variable} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR
            vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {[dict get $options $key] eq "" && [info exists env($variable)]} {
            dict set options $key $env($variable)
        }
    }
    foreach key {netlist header dir vdd} {
        if {[dict get $options $key] eq ""} {
            error "$cell: no $key given (-$key, or signoff's environment)"
        }
    }
    if {![string is double -strict [dict get $options vdd]] || [dict get $options vdd] <= 0} {
        error "$cell: supply '[dict get $options vdd]' is not a voltage"
    }
    if {[dict get $options spec] eq ""} {
        set own cells/$cell/$cell.yaml
        set kit [file join $inject_dir .. common kit $cell.yaml]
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
    dict set options dir [file normalize [dict get $options dir]]
    dict set options header [file normalize [dict get $options header]]
    return $options
}

# Read the spec file and netlist, and write the exposed netlist
proc bench::setup {options} {
    set cell [dict get $options cell]
    set dir [dict get $options dir]
    file mkdir $dir
    set spec [spec::read [dict get $options spec]]
    if {[dict get $spec cell] ne $cell} {
        error "$cell: spec file [dict get $options spec] is for [dict get $spec cell]"
    }
    set netlist [cellnet::read [dict get $options netlist] $cell]
    set exposed [file join $dir $cell.exposed.spice]
    set ports [cellnet::expose $netlist $exposed]
    set states [states::of $spec]

    # Judged nets: storage nodes and outputs, in the netlist's spelling
    set judged {}
    foreach node [concat [dict get $spec storage] [dict get $spec outputs]] {
        lappend judged [cellnet::find $netlist $node]
    }
    foreach port [concat [dict get $spec inputs] $bench::supplies] {
        cellnet::find $netlist $port
    }
    return [dict create cell $cell options $options spec $spec netlist $netlist \
        exposed $exposed ports $ports states $states judged [lsort -unique $judged] \
        vdd [dict get $options vdd] header [dict get $options header] dir $dir]
}

# Nets that are struck: all but the supplies and the inputs, which ideal
# sources drive
proc bench::struck_nets {context} {
    set skipped [skipped_nets $context]
    set result {}
    foreach net [dict get $context ports] {
        if {[lsearch -nocase -exact $skipped $net] < 0} {
            lappend result $net
        }
    }
    return $result
}

proc bench::skipped_nets {context} {
    set spec [dict get $context spec]
    return [concat $bench::supplies [dict get $spec inputs]]
}

proc bench::state {context name} {
    foreach state [dict get $context states] {
        if {[dict get $state name] eq $name} {
            return $state
        }
    }
    error "[dict get $context cell]: no hold state $name"
}

# Deck lines shared by control and struck runs
proc bench::preamble {context title} {
    variable load_ff
    set cell [dict get $context cell]
    set spec [dict get $context spec]
    set lines [list "* $title" \
        ".include [dict get $context header]" \
        ".include [dict get $context exposed]" \
        "xdut [join [dict get $context ports]] $cell" \
        "vvdd VDD 0 [dict get $context vdd]" \
        "vvss VSS 0 0"]
    foreach output [dict get $spec outputs] {
        lappend lines "cload_$output $output 0 ${load_ff}f"
    }
    return $lines
}

# Control deck of one state: write phase through ramps, then hold
proc bench::control_deck {context state path} {
    set lines [preamble $context "control run of [dict get $context cell], state [dict get $state name]"]
    set vdd [dict get $context vdd]
    dict for {port wave} [dict get $state write] {
        set points {}
        foreach {time level} $wave {
            lappend points ${time}n [expr {$level * $vdd}]
        }
        lappend lines "vin_$port $port 0 PWL([join $points])"
    }
    spice::write $path $lines
}

# Hold end of a control run, in ns
proc bench::control_end_ns {} {
    variable strike_ns
    variable settle_ns
    return [expr {$states::hold_ns + $strike_ns + $settle_ns}]
}

# Control runs of one state: the short run gives the operating point of
# every struck run, the long run finds nodes held only by their own charge
proc bench::control {context state} {
    variable tmax_ps
    variable long_ms
    set cell [dict get $context cell]
    set name [dict get $state name]
    set folder [file join [dict get $context dir] control [string map {" " _} $name]]
    file mkdir $folder
    set deck [file join $folder control.cir]
    control_deck $context $state $deck
    set end [control_end_ns]
    set nets [dict get $context ports]

    set session [spice::start $folder $deck]
    try {
        # Short run
        set commands [list "tran 10p ${end}n 0 ${tmax_ps}p"]
        set index 0
        foreach net $nets {
            lappend commands "meas tran tb_end[incr index] find v($net) at=${end}n"
        }
        set short [spice::values [spice::send $session [join $commands \n]]]
        set voltages {}
        set index 0
        foreach net $nets {
            dict set voltages $net [spice::value $short tb_end[incr index]]
        }
        set problem [judge_hold $context $state $voltages {}]
        if {$problem ne ""} {
            error "$cell: state $name fails the unstruck control run: $problem"
        }

        # Long run, with the step limit lifted
        set long_end [expr {$long_ms * 1e-3}]
        set commands [list "destroy all" "reset" "set nostepsizelimit" \
            "tran 10n $long_end" "let points = length(time)" "print points"]
        set index 0
        foreach net [dict get $context judged] {
            lappend commands "meas tran tb_judged[incr index] find v($net) at=$long_end"
        }
        set long [spice::values [spice::send $session [join $commands \n]]]
        set points [expr {int([spice::value $long points])}]
        set held {}
        set index 0
        foreach net [dict get $context judged] {
            dict set held $net [spice::value $long tb_judged[incr index]]
        }
        set problem [judge_hold $context $state $held [right_values $context $voltages]]
        if {$problem ne ""} {
            error "$cell: state $name fails the unstruck $long_ms ms hold run: $problem"
        }
    } on error {message} {
        spice::stop $session
        if {![string match "$cell: *" $message]} {
            set message "$cell: state $name, control run: $message"
        }
        error $message
    }
    spice::stop $session
    return [dict create voltages $voltages right [right_values $context $voltages] points $points]
}

# Right value of every judged net, from the control run
proc bench::right_values {context voltages} {
    set vdd [dict get $context vdd]
    set right {}
    foreach net [dict get $context judged] {
        dict set right $net [expr {[dict get $voltages $net] > $vdd / 2.0 ? 1 : 0}]
    }
    return $right
}

# Problem with judged nets at hold end, or "" when all are right. With no
# right values given, each must be near a rail and the output must hold
# the stored value.
proc bench::judge_hold {context state voltages right} {
    variable limit
    set vdd [dict get $context vdd]
    set output [cellnet::find [dict get $context netlist] [dict get $state output]]
    if {$right eq ""} {
        set right [right_values $context $voltages]
        dict set right $output [dict get $state stored]
    }
    set wrong {}
    foreach net [dict get $context judged] {
        set voltage [dict get $voltages $net]
        if {abs($voltage - [dict get $right $net] * $vdd) > $limit * $vdd} {
            lappend wrong [format "%s at %.3f V, not %g" $net $voltage [expr {[dict get $right $net] * $vdd}]]
        }
    }
    return [join $wrong ", "]
}

# Struck deck: hold levels and operating point as parameters, and a pair
# of strike sources on each struck net, one into the node from VDD and
# one out of it to VSS, of which the polarity parameters enable one
proc bench::struck_deck {context targets path} {
    variable rise_ps
    variable fall_ps
    variable strike_ns
    set lines [preamble $context "struck runs of [dict get $context cell] at [join $targets {, }]"]
    set parameters [list "qs=1f" "tr=${rise_ps}p" "tf=${fall_ps}p" "t0=${strike_ns}n"]
    foreach port [dict get $context spec inputs] {
        lappend parameters "level_[string tolower $port]=0"
    }
    set index 0
    foreach net [dict get $context ports] {
        lappend parameters "ic[incr index]=0"
    }
    set index 0
    foreach net $targets {
        incr index
        lappend parameters "up$index=0" "down$index=0"
    }
    lappend lines ".param [join $parameters]"
    foreach port [dict get $context spec inputs] {
        lappend lines "vin_$port $port 0 {level_[string tolower $port]*[dict get $context vdd]}"
    }
    lappend lines {*}[strike_sources $targets]
    set conditions {}
    set index 0
    foreach net [dict get $context ports] {
        lappend conditions "v($net)={ic[incr index]}"
    }
    lappend lines ".ic [join $conditions]"
    spice::write $path $lines
}

# Strike sources of each target: one into the node from VDD and one out
# of it to VSS, each behind a zero-volt source that measures its charge
proc bench::strike_sources {targets} {
    set lines {}
    set index 0
    foreach net $targets {
        incr index
        lappend lines \
            "vsource$index VDD source$index 0" \
            "iup$index source$index $net EXP(0 {up$index*qs/(tf-tr)} {t0} {tr} {t0} {tf})" \
            "idown$index $net sink$index EXP(0 {down$index*qs/(tf-tr)} {t0} {tr} {t0} {tf})" \
            "vsink$index sink$index 0 0"
    }
    return $lines
}

# Time of the strike current's peak after its start, in ns, where the
# derivative of the double exponential is zero
proc bench::peak_ns {} {
    variable rise_ps
    variable fall_ps
    set rise [expr {$rise_ps * 1e-3}]
    set fall [expr {$fall_ps * 1e-3}]
    return [expr {$rise * $fall / ($fall - $rise) * log($fall / $rise)}]
}

# A session on a struck deck, and the state it was last set to
proc bench::open_struck {context targets folder} {
    file mkdir $folder
    set deck [file join $folder struck.cir]
    struck_deck $context $targets $deck
    return [dict create channel [spice::start $folder $deck] targets $targets state {}]
}

# One struck run; returns the judged voltages at hold end, the output's
# extremes and the delivered charge of each struck net. With recovery set
# it adds the recovery of every judged net after the strike peak, and with
# a wave path it writes the judged nets' waveforms there.
proc bench::strike {context sessionVar controls state charge_fc {recovery 0} {wave {}}} {
    upvar 1 $sessionVar session
    variable strike_ns
    variable settle_ns
    variable tmax_ps
    set name [dict get $state name]
    set control [dict get $controls $name]
    set voltages [dict get $control voltages]
    set vdd [dict get $context vdd]
    set targets [dict get $session targets]

    # Operating point and hold levels of the state
    set commands {}
    if {[dict get $session state] ne $name} {
        foreach port [dict get $context spec inputs] {
            lappend commands "alterparam level_[string tolower $port]=[dict get $state hold $port]"
        }
        set index 0
        foreach net [dict get $context ports] {
            lappend commands "alterparam ic[incr index]=[dict get $voltages $net]"
        }
    }

    # Polarity of each struck net by the value it holds
    set index 0
    foreach net $targets {
        incr index
        set high [expr {[dict get $voltages $net] > $vdd / 2.0}]
        lappend commands "alterparam up$index=[expr {!$high}]" "alterparam down$index=$high"
    }
    lappend commands "alterparam qs=[format %.6g $charge_fc]f" "reset"

    set end [expr {$strike_ns + $settle_ns}]
    lappend commands "tran 10p ${end}n 0 ${tmax_ps}p"
    set index 0
    foreach net [dict get $context judged] {
        lappend commands "meas tran tb_judged[incr index] find v($net) at=${end}n"
    }
    set output [cellnet::find [dict get $context netlist] [dict get $state output]]
    lappend commands "meas tran tb_out_max max v($output) from=0 to=${end}n" \
        "meas tran tb_out_min min v($output) from=0 to=${end}n"
    set index 0
    foreach net $targets {
        incr index
        lappend commands "meas tran tb_qup$index integ i(vsource$index) from=0 to=${end}n" \
            "meas tran tb_qdown$index integ i(vsink$index) from=0 to=${end}n"
    }
    set channel [dict get $session channel]
    set values [spice::values [spice::send $channel [join $commands \n]]]
    dict set session state $name
    incr bench::runs
    set result [dict create voltages {} delivered {}]

    # Recovery and waveforms from the same transient
    if {$recovery} {
        dict set result recovery [recovery::measure $channel [dict get $context judged] \
            [dict get $control right] $vdd [expr {$strike_ns + [peak_ns]}] $end]
    }
    if {$wave ne ""} {
        spice::send $channel [join [list "set wr_singlescale" "set wr_vecnames" \
            "wrdata $wave [join [lmap net [dict get $context judged] {string cat v( $net )}]]"] \n]
    }
    spice::send $channel "destroy all"

    set index 0
    foreach net [dict get $context judged] {
        dict set result voltages $net [spice::value $values tb_judged[incr index]]
    }
    dict set result out_max [spice::value $values tb_out_max]
    dict set result out_min [spice::value $values tb_out_min]
    set index 0
    foreach net $targets {
        incr index
        set delivered [expr {([spice::value $values tb_qup$index] + [spice::value $values tb_qdown$index]) * 1e15}]
        if {![delivered_ok $delivered $charge_fc]} {
            error [format "charge delivered to %s is %.4g fC, not %.4g fC" $net $delivered $charge_fc]
        }
        dict set result delivered $net $delivered
    }
    return $result
}

# Delivered charge within the tolerance of the asked one
proc bench::delivered_ok {delivered asked} {
    variable charge_tolerance
    return [expr {abs($delivered - $asked) <= $charge_tolerance * $asked}]
}

# Outcome of a struck run: recovered (every judged net right at hold end),
# output correct at hold end, and tolerated (the output never crossed half
# the supply)
proc bench::outcome {context controls state result} {
    set name [dict get $state name]
    set right [dict get $controls $name right]
    set recovered [expr {[judge_hold $context $state [dict get $result voltages] $right] eq ""}]
    set output [cellnet::find [dict get $context netlist] [dict get $state output]]
    set vdd [dict get $context vdd]
    set value [dict get $right $output]
    set correct [expr {abs([dict get $result voltages $output] - $value * $vdd) <= $bench::limit * $vdd}]
    if {$value} {
        set tolerated [expr {[dict get $result out_min] >= $vdd / 2.0}]
    } else {
        set tolerated [expr {[dict get $result out_max] <= $vdd / 2.0}]
    }
    return [dict create recovered $recovered correct $correct tolerated $tolerated]
}

# Run every state's control runs in parallel and return them by state name
proc bench::controls {context} {
    set tasks {}
    foreach state [dict get $context states] {
        lappend tasks [list bench::control $context $state]
    }
    set results [pool::run $tasks [dict get $context options jobs]]
    set controls {}
    foreach state [dict get $context states] result $results {
        set name [dict get $state name]
        dict set controls $name $result
        puts [format "control %s: right at hold end, %d time points in the %g ms run" \
            $name [dict get $result points] $bench::long_ms]
    }
    return $controls
}

# Format a charge in fC
proc bench::fc {charge} {
    if {$charge eq "Inf"} {
        return "above Qmax"
    }
    return [format %.3g $charge]
}

# Last figures of a bench: its struck runs and wall time
proc bench::closing {started} {
    variable runs
    puts "struck_runs = $runs"
    puts [format "bench_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
