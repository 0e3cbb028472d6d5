# Liberty characterisation

set char_dir [file dirname [file normalize [info script]]]
foreach part {spec netlist spice pool corners} {
    source [file join $char_dir .. common $part.tcl]
}
source [file join $char_dir constraints.tcl]

namespace eval char {
    # Library thresholds, as in the kit's Liberty
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Edge start, settle time after the ramp, and time step limit
    variable start_ns 0.5
    variable settle_ns 6.0
    variable tmax_ps 5

    # Input slew and load of the pin capacitance point, as grid indices
    variable capacitance_point {1 0}
}

# Slew and load grids of the kit's inverter of the same drive, from the
# kit's Liberty of the corner
proc char::grid {cell corner} {
    global env
    if {![regexp {_(\d+)$} $cell -> drive]} {
        error "$cell: no drive in the cell name"
    }
    if {[catch {corners::kit_liberty $corner} found]} {
        error "$cell: $found"
    }
    lassign $found path text
    set start [string first "cell (sg13g2_inv_$drive)" $text]
    if {$start < 0} {
        error "$cell: $path has no sg13g2_inv_$drive"
    }
    set body [string range $text $start end]
    if {![regexp {index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)} $body -> slews loads]} {
        error "$cell: no index grid in sg13g2_inv_$drive of $path"
    }
    set slews [split [string map {" " ""} $slews] ,]
    set loads [split [string map {" " ""} $loads] ,]
    if {[llength $slews] != 7 || [llength $loads] != 7} {
        error "$cell: the grid of sg13g2_inv_$drive is not 7 by 7"
    }
    return [list $slews $loads]
}

# Arcs of a cell from its spec file: related pin, edge of the output,
# when condition, the other inputs' levels, and their levels before the
# edge so that a stored output starts at the other rail
proc char::arcs {spec} {
    set cell [dict get $spec cell]
    set inputs [dict get $spec inputs]
    set outputs [dict get $spec outputs]
    if {[llength $outputs] != 1} {
        error "$cell: one output is supported, not [llength $outputs]"
    }
    set result {}
    switch -- [dict get $spec kind] {
        combinational {
            set function [string map {" " ""} [dict get $spec function]]
            if {[llength $inputs] != 1 || $function ni [list "!$inputs" $inputs]} {
                error "$cell: only a one-input buffer or inverter function is supported, not '$function'"
            }
            set sense [expr {[string index $function 0] eq "!" ? "negative_unate" : "positive_unate"}]
            foreach edge {rise fall} {
                set input_edge [expr {($edge eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
                lappend result [dict create pin $inputs edge $edge input_edge $input_edge \
                    sense $sense type combinational when {} sides {} presets {}]
            }
        }
        celement {
            if {[llength $inputs] != 2} {
                error "$cell: a C-element needs two inputs"
            }
            foreach pin $inputs {
                set other [lsearch -inline -not -exact $inputs $pin]
                foreach edge {rise fall} level {1 0} {
                    lappend result [dict create pin $pin edge $edge input_edge $edge \
                        sense positive_unate type combinational when [expr {$level ? $other : "!$other"}] \
                        sides [dict create $other $level] presets [dict create $other [expr {1 - $level}]]]
                }
            }
        }
        latch {
            if {$inputs ne {D GATE}} {
                error "$cell: a latch needs inputs D GATE, not $inputs"
            }

            # D to Q through the open latch
            foreach edge {rise fall} {
                lappend result [dict create pin D edge $edge input_edge $edge \
                    sense positive_unate type combinational when {} \
                    sides {GATE 1} presets {GATE 1} prelude {}]
            }

            # GATE opening on a stored value opposite to D: GATE writes
            # the old value first and closes before D moves
            foreach edge {rise fall} level {1 0} {
                lappend result [dict create pin GATE edge $edge input_edge rise \
                    sense non_unate type rising_edge when {} \
                    sides [dict create D $level] presets [dict create D [expr {1 - $level}]] \
                    prelude {0 1 0.02 1 0.07 0}]
            }
        }
        default {
            error "$cell: kind [dict get $spec kind] cannot be characterised yet"
        }
    }
    return $result
}

# Deck of one arc: the related pin ramps at start_ns, other inputs are
# preset so that a stored output starts at the other rail
proc char::arc_deck {context arc path} {
    variable start_ns
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set output [dict get $context output]
    set lines [list "* $cell, [dict get $arc pin] to $output [dict get $arc edge]" \
        ".include [dict get $context header]" ".include [dict get $context netlist_path]" \
        ".param slew=0.1n load=1f" \
        "xdut [join [dict get $context ports]] $cell" \
        "vvdd VDD 0 $vdd" "vvss VSS 0 0" "cload $output 0 {load}"]
    set pin [dict get $arc pin]
    lassign [expr {[dict get $arc input_edge] eq "rise" ? {0 1} : {1 0}}] from to
    set points [list 0 [expr {$from * $vdd}]]
    if {[dict exists $arc prelude] && [llength [dict get $arc prelude]]} {
        set points {}
        foreach {time level} [dict get $arc prelude] {
            lappend points ${time}n [expr {$level * $vdd}]
        }
    }
    lappend points ${start_ns}n [expr {$from * $vdd}] \
        [format "{%gn+slew/%g}" $start_ns [expr {$char::slew_high - $char::slew_low}]] [expr {$to * $vdd}]
    lappend lines "vin_$pin $pin 0 PWL([join $points])"
    dict for {side level} [dict get $arc sides] {
        set before [dict get $arc presets $side]
        lappend lines [format "vin_%s %s 0 PWL(0 %g 0.1n %g 0.15n %g)" $side $side \
            [expr {$before * $vdd}] [expr {$before * $vdd}] [expr {$level * $vdd}]]
    }
    spice::write $path $lines
}

# Output within 2 % of the supply of the rail that its edge ends at
proc char::settled {final edge vdd} {
    set target [expr {$edge eq "rise" ? $vdd : 0.0}]
    return [expr {abs($final - $target) <= 0.02 * $vdd}]
}

# Slowest of several side states of one arc: at every point, the delay,
# slew and energy of the state with the greatest delay
proc char::slowest {results} {
    set merged [lindex $results 0]
    foreach result [lrange $results 1 end] {
        foreach figure {delay slew energy} {
            set $figure {}
        }
        foreach kept_row [dict get $merged delay] row [dict get $result delay] \
                kept_slews [dict get $merged slew] slews [dict get $result slew] \
                kept_energies [dict get $merged energy] energies [dict get $result energy] {
            foreach figure {delay slew energy} {
                set line_$figure {}
            }
            foreach kept $kept_row value $row kept_slew $kept_slews value_slew $slews \
                    kept_energy $kept_energies value_energy $energies {
                set later [expr {$value > $kept}]
                lappend line_delay [expr {$later ? $value : $kept}]
                lappend line_slew [expr {$later ? $value_slew : $kept_slew}]
                lappend line_energy [expr {$later ? $value_energy : $kept_energy}]
            }
            foreach figure {delay slew energy} {
                lappend $figure [set line_$figure]
            }
        }
        foreach figure {delay slew energy} {
            dict set merged $figure [set $figure]
        }
    }
    return $merged
}

# Delay, slew and energy at every grid point of one arc, in one session
proc char::arc_tables {context arc slews loads folder} {
    variable start_ns
    variable settle_ns
    variable tmax_ps
    variable delay_share
    variable slew_low
    variable slew_high
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set output [dict get $context output]
    set pin [dict get $arc pin]
    set edge [dict get $arc edge]
    set input_edge [dict get $arc input_edge]
    set table "$pin to $output $edge[expr {[dict get $arc when] ne {} ? " when [dict get $arc when]" : {}}]"
    file mkdir $folder
    set deck [file join $folder arc.cir]
    arc_deck $context $arc $deck
    if {[catch {spice::start $folder $deck} session]} {
        error "$cell: table $table, before the first point: $session"
    }
    set result [dict create delay {} slew {} energy {} capacitance {}]
    try {
        foreach slew $slews {
            set row_delay {}
            set row_slew {}
            set row_energy {}
            foreach load $loads {
                set ramp [expr {$slew / ($slew_high - $slew_low)}]
                set stop [expr {$start_ns + $ramp + $settle_ns}]
                set end [format %.4f [expr {$stop - 0.01}]]
                set half [expr {$delay_share * $vdd}]
                set low [expr {$slew_low * $vdd}]
                set high [expr {$slew_high * $vdd}]
                set commands [list "alterparam slew=${slew}n" "alterparam load=${load}p" "reset" \
                    "tran 1p ${stop}n 0 ${tmax_ps}p" \
                    "meas tran tb_delay trig v($pin) val=$half $input_edge=1 targ v($output) val=$half $edge=1" \
                    "meas tran tb_slew trig v($output) val=[expr {$edge eq "rise" ? $low : $high}] $edge=1 targ v($output) val=[expr {$edge eq "rise" ? $high : $low}] $edge=1" \
                    "meas tran tb_final find v($output) at=${end}n" \
                    "meas tran tb_supply integ i(vvdd) from=${start_ns}n to=${end}n" \
                    "meas tran tb_leak find i(vvdd) at=${end}n" \
                    "meas tran tb_input integ i(vin_$pin) from=${start_ns}n to=${end}n" \
                    "destroy all"]
                set point [format "slew %g ns, load %g pF" $slew $load]
                if {[catch {spice::values [spice::send $session [join $commands \n]]} values]} {
                    error "$cell: table $table, $point: $values"
                }
                if {[catch {
                    set delay [spice::value $values tb_delay]
                    set transition [spice::value $values tb_slew]
                    set final [spice::value $values tb_final]
                    set supply [spice::value $values tb_supply]
                    set leak [spice::value $values tb_leak]
                    set input [spice::value $values tb_input]
                } message]} {
                    error "$cell: table $table, $point: $message"
                }
                if {![settled $final $edge $vdd]} {
                    error "$cell: table $table, $point: the output ends at $final V, not at its rail"
                }
                if {$delay <= 0 || $transition <= 0} {
                    error "$cell: table $table, $point: delay $delay s or slew $transition s is not positive"
                }

                # Energy from the supply less leakage and, on a rise, the
                # load's C V^2, in pJ
                set energy [expr {-$supply * $vdd + $leak * $vdd * ($end - $start_ns) * 1e-9}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
                lappend row_delay [expr {$delay * 1e9}]
                lappend row_slew [expr {$transition * 1e9}]
                lappend row_energy [expr {$energy * 1e12}]
                dict lappend result capacitance [expr {abs($input) / $vdd * 1e12}]
            }
            dict lappend result delay $row_delay
            dict lappend result slew $row_slew
            dict lappend result energy $row_energy
        }
    } finally {
        spice::stop $session
    }
    puts "$cell at [dict get $context corner]: $table done"
    return $result
}

# Input capacitance of a pin edge that no arc drives: charge over the
# swing of one ramp at the capacitance point's slew, the greatest over
# the levels of the other inputs
proc char::edge_capacitance {context spec pin edge slew folder} {
    variable start_ns
    variable settle_ns
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set others [lsearch -all -inline -not -exact [dict get $spec inputs] $pin]
    lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
    set ramp [expr {$slew / ($char::slew_high - $char::slew_low)}]
    set end [expr {$start_ns + $ramp + $settle_ns}]
    file mkdir $folder
    set deck [file join $folder capacitance.cir]
    set lines [list "* $cell, $pin $edge capacitance" ".include [dict get $context header]" \
        ".include [dict get $context netlist_path]" "xdut [join [dict get $context ports]] $cell" \
        "vvdd VDD 0 $vdd" "vvss VSS 0 0" "cload [dict get $context output] 0 1f" ".param level=0" \
        [format "vin_%s %s 0 PWL(0 %g %gn %g %gn %g)" $pin $pin [expr {$from * $vdd}] $start_ns \
            [expr {$from * $vdd}] [expr {$start_ns + $ramp}] [expr {$to * $vdd}]]]
    foreach other $others {
        lappend lines "vin_$other $other 0 {level*$vdd}"
    }
    spice::write $deck $lines
    if {[catch {spice::start $folder $deck} session]} {
        error "$cell: $pin $edge capacitance: $session"
    }
    set result 0.0
    try {
        foreach level {0 1} {
            set commands [list "alterparam level=$level" "reset" "tran 1p ${end}n 0 5p" \
                "meas tran tb_input integ i(vin_$pin) from=${start_ns}n to=${end}n" "destroy all"]
            if {[catch {spice::value [spice::values [spice::send $session [join $commands \n]]] tb_input} charge]} {
                error "$cell: $pin $edge capacitance, other inputs at $level: $charge"
            }
            set result [expr {max($result, abs($charge) / $vdd * 1e12)}]
        }
    } finally {
        spice::stop $session
    }
    return [list $pin $edge $result]
}

# Leakage states of a cell: input levels, presets and when condition
proc char::leakage_states {spec} {
    set inputs [dict get $spec inputs]
    set output [lindex [dict get $spec outputs] 0]
    set result {}
    switch -- [dict get $spec kind] {
        combinational {
            foreach level {0 1} {
                set value [expr {[string index [string map {" " ""} [dict get $spec function]] 0] eq "!" ? 1 - $level : $level}]
                lappend result [dict create levels [dict create $inputs $level] presets {} \
                    when [condition [list $inputs $level $output $value]]]
            }
        }
        latch {
            foreach data {0 1} {
                lappend result [dict create levels [dict create D $data GATE 1] presets {} \
                    when [condition [list D $data GATE 1 $output $data]]]
                foreach value {0 1} {
                    lappend result [dict create levels [dict create D $data GATE 0] \
                        presets [dict create D $value GATE 1] \
                        when [condition [list D $data GATE 0 $output $value]]]
                }
            }
        }
        celement {
            lassign $inputs first second
            foreach a {0 1} {
                foreach b {0 1} {
                    set stored [expr {$a == $b ? [list $a] : {0 1}}]
                    foreach value $stored {
                        lappend result [dict create levels [dict create $first $a $second $b] \
                            presets [dict create $first $value $second $value] \
                            when [condition [list $first $a $second $b $output $value]]]
                    }
                }
            }
        }
    }
    return $result
}

proc char::condition {levels} {
    set terms {}
    foreach {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Leakage power of every state, in pW, in one session
proc char::leakage {context spec folder} {
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set states [leakage_states $spec]
    file mkdir $folder
    set deck [file join $folder leakage.cir]
    set lines [list "* $cell leakage" ".include [dict get $context header]" \
        ".include [dict get $context netlist_path]" \
        "xdut [join [dict get $context ports]] $cell" "vvdd VDD 0 $vdd" "vvss VSS 0 0"]
    set parameters {}
    foreach pin [dict get $spec inputs] {
        set name [string tolower $pin]
        lappend parameters "pre_$name=0" "lev_$name=0"

        # A latch's data moves only once its gate has closed
        set at [expr {[dict get $spec kind] eq "latch" && $pin eq "D" ? 2 : 1}]
        lappend lines "vin_$pin $pin 0 PWL(0 {pre_$name*$vdd} ${at}n {pre_$name*$vdd} [expr {$at + 0.05}]n {lev_$name*$vdd})"
    }
    lappend lines ".param [join $parameters]"
    spice::write $deck $lines
    if {[catch {spice::start $folder $deck} session]} {
        error "$cell: table leakage, before the first state: $session"
    }
    set result {}
    try {
        foreach state $states {
            set commands {}
            dict for {pin level} [dict get $state levels] {
                set before [expr {[dict exists $state presets $pin] ? [dict get $state presets $pin] : $level}]
                lappend commands "alterparam pre_[string tolower $pin]=$before" \
                    "alterparam lev_[string tolower $pin]=$level"
            }
            # Stack nodes between two off devices settle over microseconds,
            # so the state is held for 1 ms and the currents are averaged
            # over its second half
            lappend commands "reset" "tran 10p 1m 0 10u" \
                "meas tran tb_leak avg i(vvdd) from=0.5m to=1m"
            foreach pin [dict get $spec inputs] {
                lappend commands "meas tran tb_in_[string tolower $pin] avg i(vin_$pin) from=0.5m to=1m"
            }
            lappend commands "destroy all"
            if {[catch {
                set values [spice::values [spice::send $session [join $commands \n]]]
                set power [expr {-[spice::value $values tb_leak] * $vdd}]
                dict for {pin level} [dict get $state levels] {
                    set power [expr {$power - [spice::value $values tb_in_[string tolower $pin]] * $level * $vdd}]
                }
            } message]} {
                error "$cell: table leakage, state [dict get $state when]: $message"
            }
            lappend result [dict get $state when] [expr {$power * 1e12}]
        }
    } finally {
        spice::stop $session
    }
    return $result
}

# Cell area from the committed LEF, or for a kit cell from the kit's
proc char::area {cell} {
    global env
    set path views/lef/$cell.lef
    if {![file readable $path]} {
        set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
        if {![string match sg13g2_* $cell] || ![file readable $path]} {
            error "$cell: no LEF for the area"
        }
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $start end] -> width height]} {
        error "$cell: $path has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}

# Every table of one cell at one corner
proc char::cell {cell corner build {spec_path ""}} {
    variable capacitance_point
    if {$spec_path eq ""} {
        set spec_path [file join cells $cell $cell.yaml]
    }
    set spec [spec::read $spec_path]
    set netlist_path [file normalize [file join $build extracted $cell.spice]]
    set netlist [cellnet::read $netlist_path $cell]
    set folder [file normalize [file join $build char [dict get $corner name] $cell]]
    file delete -force $folder
    file mkdir $folder
    set context [dict create cell $cell corner [dict get $corner name] vdd [dict get $corner vdd] \
        header [corners::header $corner $folder] netlist_path $netlist_path ports [dict get $netlist ports] \
        output [lindex [dict get $spec outputs] 0]]
    foreach pin [concat [dict get $spec inputs] [dict get $spec outputs]] {
        if {$pin ni [dict get $netlist ports]} {
            error "$cell: $pin is not a port of $netlist_path"
        }
    }
    lassign [grid $cell $corner] slews loads
    set arcs [arcs $spec]

    # One session a table, at most nproc at once
    set tasks {}
    set index 0
    foreach arc $arcs {
        lappend tasks [list char::arc_tables $context $arc $slews $loads [file join $folder arc[incr index]]]
    }
    lappend tasks [list char::leakage $context $spec [file join $folder leakage]]

    # Input edges that no arc drives, such as a latch's closing gate
    set driven {}
    foreach arc $arcs {
        lappend driven [list [dict get $arc pin] [dict get $arc input_edge]]
    }
    set edge_tasks {}
    lassign $capacitance_point slew_index load_index
    foreach pin [dict get $spec inputs] {
        foreach edge {rise fall} {
            if {[list $pin $edge] ni $driven} {
                lappend edge_tasks [list char::edge_capacitance $context $spec $pin $edge \
                    [lindex $slews $slew_index] [file join $folder $pin-$edge]]
            }
        }
    }
    lappend tasks {*}$edge_tasks

    # A latch adds its constraint tables, judged on Q and every storage node
    set constraint_tasks {}
    if {[dict get $spec kind] eq "latch"} {
        set exposed [file join $folder $cell.exposed.spice]
        set judged {}
        foreach node [concat [dict get $spec outputs] [dict get $spec storage]] {
            lappend judged [cellnet::find $netlist $node]
        }
        set constraint_context [dict merge $context [dict create corner_dict $corner exposed $exposed \
            ports [cellnet::expose $netlist $exposed] judged $judged load [lindex $loads 0]]]
        set constraint_tasks [constraint::tasks $constraint_context [file join $folder constraints]]
        lappend tasks {*}[dict values $constraint_tasks]
    }
    set outcomes [pool::run $tasks [pool::cores]]
    set count [expr {[llength $arcs] + 1}]
    set edges [lrange $outcomes $count [expr {$count + [llength $edge_tasks] - 1}]]
    set constraints {}
    if {[llength $constraint_tasks]} {
        set constraints [constraint::collect $corner $constraint_tasks \
            [lrange $outcomes [expr {$count + [llength $edge_tasks]}] end]]
    }

    # Arcs that differ only in their side states keep the slowest
    set groups {}
    foreach arc $arcs result [lrange $outcomes 0 [expr {$count - 2}]] {
        set key [list [dict get $arc pin] [dict get $arc edge] [dict get $arc when]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create arc $arc results {}]
        }
        dict with groups $key {
            lappend results $result
        }
    }
    set tables {}
    lassign $capacitance_point slew_index load_index
    dict for {key group} $groups {
        set result [slowest [dict get $group results]]
        set capacitance [tcl::mathfunc::max {*}[lmap one [dict get $group results] {
            lindex [dict get $one capacitance] [expr {$slew_index * 7 + $load_index}]}]]
        lappend tables [dict merge [dict get $group arc] $result [dict create capacitance $capacitance]]
    }
    return [dict create cell $cell spec $spec area [area $cell] slews $slews loads $loads \
        arcs $tables leakage [lindex $outcomes [expr {$count - 1}]] constraints $constraints \
        edges $edges]
}

# Liberty text

proc char::row {values} {
    return "\"[join [lmap value $values {format %.6g $value}] {, }]\""
}

proc char::table {name template slews loads rows indent} {
    set lines [list "$indent$name ($template) \{" \
        "$indent  index_1 ([row $slews]);" "$indent  index_2 ([row $loads]);" \
        "$indent  values ( \\"]
    set count [llength $rows]
    set index 0
    foreach values $rows {
        lappend lines "$indent    [row $values][expr {[incr index] < $count ? ", \\" : " \\"}]"
    }
    lappend lines "$indent  );" "$indent\}"
    return $lines
}

proc char::liberty_cell {data} {
    set cell [dict get $data cell]
    set spec [dict get $data spec]
    set output [lindex [dict get $spec outputs] 0]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set leakage [dict get $data leakage]
    set total 0.0
    dict for {when value} $leakage {
        set total [expr {$total + $value}]
    }
    set lines [list "  cell ($cell) \{" [format "    area : %.4f;" [dict get $data area]] \
        [format "    cell_leakage_power : %.6g;" [expr {$total / [dict size $leakage]}]]]
    dict for {when value} $leakage {
        lappend lines "    leakage_power () \{" [format "      value : %.6g;" $value] \
            "      when : \"$when\";" "    \}"
    }
    if {[dict get $spec kind] eq "celement"} {
        lassign [dict get $spec inputs] first second
        lappend lines "    statetable (\"$first $second\", \"IQ\") \{" \
            "      table : \"L L : - : L, H H : - : H, L H : - : N, H L : - : N\";" "    \}"
    }

    # Inputs: capacitance of each edge, under its arcs
    foreach pin [dict get $spec inputs] {
        set edges {}
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] eq $pin} {
                dict lappend edges [dict get $arc input_edge] [dict get $arc capacitance]
            }
        }
        foreach found [dict get $data edges] {
            lassign $found edge_pin edge value
            if {$edge_pin eq $pin} {
                dict lappend edges $edge $value
            }
        }
        set rise [tcl::mathfunc::max {*}[dict get $edges rise]]
        set fall [tcl::mathfunc::max {*}[dict get $edges fall]]
        lappend lines "    pin ($pin) \{" "      direction : \"input\";"
        if {[dict get $spec kind] eq "latch" && $pin eq "GATE"} {
            lappend lines "      clock : true;"
        }
        lappend lines [format "      capacitance : %.6g;" [expr {($rise + $fall) / 2.0}]] \
            [format "      rise_capacitance : %.6g;" $rise] [format "      fall_capacitance : %.6g;" $fall] \
            "      max_transition : [lindex $slews end];"
        if {[dict get $spec kind] eq "latch"} {
            lappend lines {*}[constraint_groups [dict get $data constraints] $pin]
        }
        lappend lines "    \}"
    }

    # Output with its arcs and energy
    lappend lines "    pin ($output) \{" "      direction : \"output\";"
    if {[dict get $spec kind] eq "celement"} {
        lappend lines "      internal_node : \"IQ\";" "      state_function : \"IQ\";"
    } elseif {[dict get $spec kind] eq "latch"} {
        lappend lines "      function : \"IQ\";"
    } else {
        lappend lines "      function : \"[string map {" " ""} [dict get $spec function]]\";"
    }
    lappend lines "      max_capacitance : [lindex $loads end];"
    foreach arc [dict get $data arcs] {
        set edge [dict get $arc edge]
        lappend lines "      timing () \{" "        related_pin : \"[dict get $arc pin]\";" \
            "        timing_sense : [dict get $arc sense];" "        timing_type : [dict get $arc type];"
        if {[dict get $arc when] ne ""} {
            lappend lines "        when : \"[dict get $arc when]\";"
        }
        lappend lines {*}[table cell_$edge tilco_delay_7x7 $slews $loads [dict get $arc delay] "        "]
        lappend lines {*}[table ${edge}_transition tilco_delay_7x7 $slews $loads [dict get $arc slew] "        "]
        lappend lines "      \}"
        lappend lines "      internal_power () \{" "        related_pin : \"[dict get $arc pin]\";"
        if {[dict get $arc when] ne ""} {
            lappend lines "        when : \"[dict get $arc when]\";"
        }
        lappend lines {*}[table ${edge}_power tilco_power_7x7 $slews $loads [dict get $arc energy] "        "]
        lappend lines "      \}"
    }
    lappend lines "    \}"
    if {[dict get $spec kind] eq "latch"} {
        lappend lines "    latch (IQ,IQN) \{" "      data_in : \"D\";" "      enable : \"GATE\";" "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# Setup and hold of D, pulse width of GATE, against the closing edge
proc char::constraint_groups {constraints pin} {
    set d_slews [dict get $constraints d_slews]
    set g_slews [dict get $constraints g_slews]
    set lines {}
    switch -- $pin {
        D {
            foreach kind {setup hold} {
                lappend lines "      timing () \{" "        related_pin : \"GATE\";" \
                    "        timing_type : ${kind}_falling;"
                foreach edge {rise fall} {
                    lappend lines {*}[table ${edge}_constraint tilco_constraint_4x4 $d_slews $g_slews \
                        [dict get $constraints $kind $edge] "        "]
                }
                lappend lines "      \}"
            }
        }
        GATE {
            lappend lines "      timing () \{" "        related_pin : \"GATE\";" \
                "        timing_type : min_pulse_width;" \
                "        rise_constraint (tilco_width_4) \{" \
                "          index_1 ([row [dict get $constraints widths]]);" \
                "          values ([row [lindex [dict get $constraints width rise] 0]]);" \
                "        \}" "      \}"
        }
    }
    return $lines
}

proc char::liberty {corner cells path} {
    set name tilco_[dict get $corner name]
    set slews [dict get [lindex $cells 0] slews]
    set loads [dict get [lindex $cells 0] loads]
    set lines [list "/* Generated by char/characterise.tcl (make lib); edit the generator, not this file */" \
        "library ($name) \{" \
        "  comment : \"Tilco cells at [dict get $corner name], from the netlists of signoff extract\";" \
        "  delay_model : table_lookup;" "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_fall : 50;" "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : [dict get $corner vdd];" \
        "  operating_conditions ($name) \{" "    process : 1;" \
        "    temperature : [dict get $corner temp];" "    voltage : [dict get $corner vdd];" "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (tilco_delay_7x7) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" "    index_2 ([row $loads]);" "  \}" \
        "  power_lut_template (tilco_power_7x7) \{" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" "    index_2 ([row $loads]);" "  \}"]
    foreach data $cells {
        if {[dict get $data constraints] ne ""} {
            set constraints [dict get $data constraints]
            lappend lines "  lu_table_template (tilco_constraint_4x4) \{" \
                "    variable_1 : constrained_pin_transition;" "    variable_2 : related_pin_transition;" \
                "    index_1 ([row [dict get $constraints d_slews]]);" \
                "    index_2 ([row [dict get $constraints g_slews]]);" "  \}" \
                "  lu_table_template (tilco_width_4) \{" "    variable_1 : constrained_pin_transition;" \
                "    index_1 ([row [dict get $constraints widths]]);" "  \}"
            break
        }
    }
    foreach data $cells {
        lappend lines {*}[liberty_cell $data]
    }
    lappend lines "\}"

    # Write whole or not at all
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.tmp $path
    puts "wrote $path"
}

proc char::main {arguments} {
    set build build
    set cells {}
    foreach argument $arguments {
        if {[string match -build=* $argument]} {
            set build [string range $argument 7 end]
        } else {
            lappend cells $argument
        }
    }
    if {![llength $cells]} {
        error "usage: tclsh char/characterise.tcl ?-build=DIR? CELL ..."
    }
    foreach corner [corners::read] {
        set started [clock milliseconds]
        set data [lmap cell $cells {cell $cell $corner $build}]
        liberty $corner $data [file join $build lib tilco_[dict get $corner name].lib]
        puts [format "characterised %s at %s in %.1f s" [join $cells {, }] [dict get $corner name] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
}

pool::as_script [info script] {char::main $argv}
