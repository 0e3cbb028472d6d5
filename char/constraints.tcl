# Latch setup, hold and pulse width

namespace eval constraint {
    # Share of the supply that a judged node may stray from its right value,
    # and the push-out of Q's arrival over D far ahead
    variable limit 0.1
    variable push 1.1

    # Hold after the closing edge over which the cell is judged, in ns
    variable hold_ns 5.0

    # Search: resolution and step count after the bracket, half width of
    # a bracket seeded from the neighbouring point, both in ps
    variable resolution_ps 2.0
    variable steps 24
    variable window_ps 40.0

    # Search range of every table at the fastest edges, in ns; each bound
    # moves out by half of both ramps, and the pulse width's upper bound by
    # more than a whole ramp of the gate
    variable setup_range {-1.0 1.5}
    variable hold_range {-1.0 1.5}
    variable width_range {0.005 1.5}

    # Time step limit of the runs
    variable tmax_ps 5
}

# Full ramp of a 20 % to 80 % slew, in ns
proc constraint::ramp {slew} {
    return [expr {$slew / ($char::slew_high - $char::slew_low)}]
}

# Least passing value of a judge between lo and hi, in ns. The judge
# returns a dictionary with pass (0 or 1) and margin (positive on a pass,
# or "" where no margin is defined); small values fail and large ones pass.
# A seed narrows the first bracket to the seed plus or minus the window.
proc constraint::search {judge lo hi {seed ""}} {
    variable resolution_ps
    variable steps
    variable window_ps
    set resolution [expr {$resolution_ps * 1e-3}]
    set window [expr {$window_ps * 1e-3}]
    set runs 0

    # Bracket: both ends simulated first, widened toward the range's ends
    if {$seed eq ""} {
        set low $lo
        set high $hi
    } else {
        set low [expr {max($lo, $seed - $window)}]
        set high [expr {min($hi, $seed + $window)}]
    }
    set at_high [{*}$judge $high]
    incr runs
    set widen $window
    while {![dict get $at_high pass]} {
        if {$high >= $hi} {
            error [format "no pass in the range %.4g to %.4g ns: the upper bound fails" $lo $hi]
        }
        set low $high
        set widen [expr {$widen * 4}]
        set high [expr {min($hi, $high + $widen)}]
        set at_high [{*}$judge $high]
        incr runs
    }
    set at_low [{*}$judge $low]
    incr runs
    set widen $window
    while {[dict get $at_low pass]} {
        if {$low <= $lo} {
            error [format "no fail in the range %.4g to %.4g ns: the lower bound passes" $lo $hi]
        }
        set high $low
        set at_high $at_low
        set widen [expr {$widen * 4}]
        set low [expr {max($lo, $low - $widen)}]
        set at_low [{*}$judge $low]
        incr runs
    }

    # Secant on the margins where both are known, else halving. A secant
    # step that leaves more than half of the bracket is followed by a
    # halving, and every step keeps clear of the ends so that the bracket
    # closes from both sides.
    set halve 0
    set step 0
    while {$high - $low > $resolution + 1e-12} {
        if {[incr step] > $steps} {
            error [format "the bracket %.4g to %.4g ns is still wider than %g ps after %d steps" \
                $low $high $resolution_ps $steps]
        }
        set width [expr {$high - $low}]
        set low_margin [dict get $at_low margin]
        set high_margin [dict get $at_high margin]
        set secant [expr {!$halve && $low_margin ne "" && $high_margin ne "" && $high_margin > $low_margin}]
        if {$secant} {
            set x [expr {$low + $width * (-$low_margin) / ($high_margin - $low_margin)}]
        } else {
            set x [expr {($low + $high) / 2.0}]
        }
        set clear [expr {min(0.45 * $resolution, $width / 4.0)}]
        set x [expr {min(max($x, $low + $clear), $high - $clear)}]
        set result [{*}$judge $x]
        incr runs
        if {[dict get $result pass]} {
            set high $x
            set at_high $result
        } else {
            set low $x
            set at_low $result
        }
        set halve [expr {$secant && $high - $low > $width / 2.0}]
    }
    return [list $high $runs]
}

# Deck of one constraint table: D and GATE as piecewise-linear sources whose
# points are parameters, so that every run only alters them
proc constraint::deck {context path points} {
    set cell [dict get $context cell]
    set lines [list "* $cell, [dict get $context table]" \
        ".include [dict get $context header]" ".include [dict get $context exposed]" \
        "xdut [join [dict get $context ports]] $cell" \
        "vvdd VDD 0 [dict get $context vdd]" "vvss VSS 0 0" \
        "cload [dict get $context output] 0 [dict get $context load]p"]
    set parameters {}
    foreach pin {D GATE} {
        set wave {}
        set name [string tolower $pin]
        for {set index 0} {$index < $points} {incr index} {
            lappend parameters "${name}_t$index=[expr {$index * 1e-12}]" "${name}_v$index=0"
            lappend wave "{${name}_t$index}" "{${name}_v$index}"
        }
        lappend lines "vin_$pin $pin 0 PWL([join $wave])"
    }
    lappend lines ".param [join $parameters]"
    spice::write $path $lines
}

# Commands that set both waves; a wave is a list of time (ns) and share
# of the supply, padded to the deck's point count
proc constraint::waves {context waves points} {
    set vdd [dict get $context vdd]
    set commands {}
    foreach pin {D GATE} {
        set wave [dict get $waves $pin]
        while {[llength $wave] < 2 * $points} {
            lassign [lrange $wave end-1 end] time level
            lappend wave [expr {$time + 1.0}] $level
        }
        if {[llength $wave] > 2 * $points} {
            error "a wave of $pin has more than $points points"
        }
        set name [string tolower $pin]
        set index 0
        foreach {time level} $wave {
            lappend commands [format "alterparam %s_t%d=%.6fn" $name $index $time] \
                [format "alterparam %s_v%d=%.6g" $name $index [expr {$level * $vdd}]]
            incr index
        }
    }
    return $commands
}

# One run: Q's crossing toward the new value after a given time, the
# judged nets at the end, and their extremes over a window
proc constraint::run {context session waves end from new window} {
    variable tmax_ps
    set vdd [dict get $context vdd]
    set half [expr {$vdd / 2.0}]
    set output [dict get $context output]
    set commands [waves $context $waves [dict get $context points]]
    lappend commands "reset" [format "tran 1p %.4fn 0 %dp" $end $tmax_ps] \
        [format "meas tran tb_cross when v(%s)=%g %s=1 from=%.6fn" $output $half \
            [expr {$new ? "rise" : "fall"}] $from]
    set index 0
    foreach net [dict get $context judged] {
        incr index
        lappend commands [format "meas tran tb_end%d find v(%s) at=%.6fn" $index $net [expr {$end - 0.001}]]
        if {$window ne ""} {
            lassign $window start stop
            lappend commands [format "meas tran tb_max%d max v(%s) from=%.6fn to=%.6fn" $index $net $start $stop] \
                [format "meas tran tb_min%d min v(%s) from=%.6fn to=%.6fn" $index $net $start $stop]
        }
    }
    lappend commands "destroy all"
    set values [spice::values [spice::send $session [join $commands \n] tb_cross]]
    set result [dict create cross {} end {} max {} min {}]
    if {[dict exists $values tb_cross]} {
        dict set result cross [expr {[dict get $values tb_cross] * 1e9 - $from}]
    }
    set index 0
    foreach net [dict get $context judged] {
        incr index
        dict set result end $net [spice::value $values tb_end$index]
        if {$window ne ""} {
            dict set result max $net [spice::value $values tb_max$index]
            dict set result min $net [spice::value $values tb_min$index]
        }
    }
    return $result
}

# Judged nets that end more than the limit away from the right values
proc constraint::wrong_at_end {context result right} {
    variable limit
    set vdd [dict get $context vdd]
    set wrong {}
    foreach net [dict get $context judged] {
        if {abs([dict get $result end $net] - [dict get $right $net]) > $limit * $vdd} {
            lappend wrong $net
        }
    }
    return $wrong
}

# Judge a write: Q arrives within the push-out of the reference delay,
# and every judged net ends at the reference's value
proc constraint::judge_write {context result reference} {
    variable push
    set right [dict get $reference end]
    set delay [dict get $result cross]
    set allowed [expr {$push * [dict get $reference cross]}]
    if {$delay eq "" || [llength [wrong_at_end $context $result $right]]} {
        return [dict create pass 0 margin ""]
    }
    set margin [expr {$allowed - $delay}]
    return [dict create pass [expr {$margin >= 0}] margin $margin]
}

# Judge a hold: no judged net moves more than the limit from its
# reference value toward the other rail over the hold. The closing edge
# kicks inner nodes past their own rail through the gate's coupling, by
# about a tenth of the supply on the kit latch, and that is no loss.
proc constraint::judge_hold {context result reference} {
    variable limit
    set vdd [dict get $context vdd]
    set worst 0.0
    foreach net [dict get $context judged] {
        set right [dict get $reference end $net]
        if {$right > $vdd / 2.0} {
            set moved [expr {$right - [dict get $result min $net]}]
        } else {
            set moved [expr {[dict get $result max $net] - $right}]
        }
        set worst [expr {max($worst, $moved)}]
    }
    set margin [expr {$limit * $vdd - $worst}]
    return [dict create pass [expr {$margin >= 0}] margin $margin]
}

# Waves of one setup or hold run: GATE closes at close (50 %), D moves
# from old to new with its 50 % point at move
proc constraint::edge_waves {old new d_ramp g_ramp close move} {
    set d1 [expr {$move - $d_ramp / 2.0}]
    set g1 [expr {$close - $g_ramp / 2.0}]
    return [dict create \
        D [list 0 $old $d1 $old [expr {$d1 + $d_ramp}] $new] \
        GATE [list 0 1 $g1 1 [expr {$g1 + $g_ramp}] 0]]
}

# Waves of one pulse-width run: GATE writes the old value and closes, D
# moves to the new value, then a high GATE pulse of the given width
# (50 % to 50 %) opens at open; a pulse shorter than its ramps is a
# triangle of the same slopes
proc constraint::pulse_waves {old new g_ramp open width} {
    set rise [expr {min($g_ramp, ($width + $g_ramp) / 2.0)}]
    set peak [expr {$rise / $g_ramp}]
    set start [expr {$open - $g_ramp / 2.0}]
    set top [expr {$start + $rise}]
    set stop [expr {max($open + $width + $g_ramp / 2.0 - $rise, $top + 1e-4)}]
    return [dict create \
        D [list 0 $old 0.3 $old 0.32 $new] \
        GATE [list 0 1 0.1 1 0.12 0 $start 0 $top $peak $stop $peak [expr {$stop + $rise}] 0]]
}

# Reference run and judge of one point of a table; returns the judge
# and the search range in ns
proc constraint::prepare {context session kind new d_slew g_slew} {
    variable hold_ns
    variable setup_range
    variable hold_range
    variable width_range
    set old [expr {1 - $new}]
    set d_ramp [ramp $d_slew]
    set g_ramp [ramp $g_slew]
    switch -- $kind {
        setup - hold {
            lassign [set ${kind}_range] lo hi
            set lo [expr {$lo - ($d_ramp + $g_ramp) / 2.0}]
            set hi [expr {$hi + ($d_ramp + $g_ramp) / 2.0}]
            set close [expr {0.3 + $d_ramp / 2.0 + $g_ramp / 2.0 + max($hi, -$lo)}]
            set end [expr {$close + $g_ramp / 2.0 + $hold_ns}]
        }
        width {
            lassign $width_range lo hi
            set hi [expr {$hi + 1.2 * $g_ramp}]
            set open [expr {0.5 + $g_ramp / 2.0}]
        }
    }

    # Reference: D far ahead, D held through the hold, or a wide pulse
    switch -- $kind {
        setup {
            set waves [edge_waves $old $new $d_ramp $g_ramp $close [expr {$close - $hi}]]
            set reference [run $context $session $waves $end [expr {$close - $hi}] $new ""]
            set judge [list constraint::setup_judge $context $session $reference $old $new $d_ramp $g_ramp $close $end]
        }
        hold {
            set waves [edge_waves $new $new $d_ramp $g_ramp $close $close]
            set reference [run $context $session $waves $end 0 $new [list $close $end]]
            if {![dict get [judge_hold $context $reference $reference] pass]} {
                error "the reference run with D held strays from its own end values during the hold"
            }
            set judge [list constraint::hold_judge $context $session $reference $old $new $d_ramp $g_ramp $close $end]
        }
        width {
            set wide [expr {$hi + 1.0}]
            set end [expr {$open + $wide + $g_ramp / 2.0 + $hold_ns}]
            set waves [pulse_waves $old $new $g_ramp $open $wide]
            set reference [run $context $session $waves $end $open $new ""]
            set judge [list constraint::width_judge $context $session $reference $old $new $g_ramp $open]
        }
    }
    if {$kind ne "hold" && [dict get $reference cross] eq ""} {
        error "the reference run never writes the new value"
    }
    return [list $judge $lo $hi]
}

# Least setup, hold or pulse width at one point of a table; returns the
# figure in ns and the number of runs
proc constraint::point {context session kind new d_slew g_slew seed} {
    lassign [prepare $context $session $kind $new $d_slew $g_slew] judge lo hi
    lassign [search $judge $lo $hi $seed] figure runs
    return [list $figure [expr {$runs + 1}]]
}

proc constraint::setup_judge {context session reference old new d_ramp g_ramp close end setup} {
    set move [expr {$close - $setup}]
    set result [run $context $session [edge_waves $old $new $d_ramp $g_ramp $close $move] $end $move $new ""]
    return [judge_write $context $result $reference]
}

# D leaves the captured value at close plus hold; the captured value is
# the one D held before, so a hold run captures new and D moves to old
proc constraint::hold_judge {context session reference old new d_ramp g_ramp close end hold} {
    set move [expr {$close + $hold}]
    set result [run $context $session [edge_waves $new $old $d_ramp $g_ramp $close $move] $end 0 $new \
        [list $close $end]]
    return [judge_hold $context $result $reference]
}

proc constraint::width_judge {context session reference old new g_ramp open width} {
    variable hold_ns
    set end [expr {$open + $width + $g_ramp / 2.0 + $hold_ns}]
    set result [run $context $session [pulse_waves $old $new $g_ramp $open $width] $end $open $new ""]
    return [judge_write $context $result $reference]
}

# One table in one session: every point, seeded from its neighbour, the
# row's first from the row above. Setup and hold of rising D capture 1
# and 0; the pulse width must write both values, so it runs both.
proc constraint::table {context kind edge d_slews g_slews folder} {
    set cell [dict get $context cell]
    set name "[expr {$kind eq "width" ? "pulse width of GATE" : "$kind of D $edge"}]"
    dict set context table $name
    dict set context points 8
    file mkdir $folder
    set deck [file join $folder constraint.cir]
    deck $context $deck 8
    if {[catch {spice::start $folder $deck} session]} {
        error "$cell: table $name, before the first point: $session"
    }
    # Hold of rising D: D rises after the edge, so the captured value is 0
    set captured [expr {$kind eq "hold" ? ($edge eq "rise" ? 0 : 1) : ($edge eq "rise" ? 1 : 0)}]
    set rows {}
    set runs 0
    if {$kind eq "width"} {
        set d_slews [list [lindex $d_slews 0]]
    }
    try {
        set above {}
        foreach d_slew $d_slews {
            set row {}
            set seed [lindex $above 0]
            foreach g_slew $g_slews {
                set point [expr {$kind eq "width" ? "GATE slew $g_slew ns" : "D slew $d_slew ns, GATE slew $g_slew ns"}]
                set values {}
                foreach new [expr {$kind eq "width" ? {1 0} : [list $captured]}] {
                    if {[catch {point $context $session $kind $new $d_slew $g_slew $seed} found]} {
                        error "$cell: table $name, $point: $found"
                    }
                    lappend values [lindex $found 0]
                    incr runs [lindex $found 1]
                }
                set value [tcl::mathfunc::max {*}$values]
                lappend row $value
                set seed $value
            }
            lappend rows $row
            set above $row
        }
    } finally {
        spice::stop $session
    }
    puts [format "%s at %s: table %s done in %d runs" $cell [dict get $context corner] $name $runs]
    return [dict create rows $rows runs $runs]
}

# Tasks of every constraint table of a latch at one corner, for the job
# pool, with the key of each
proc constraint::tasks {context folder} {
    lassign [corners::constraint_grid [dict get $context corner_dict]] d_slews g_slews widths
    set tasks {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend tasks [list $kind $edge] [list constraint::table $context $kind $edge $d_slews $g_slews \
                [file join $folder $kind-$edge]]
        }
    }
    lappend tasks {width rise} [list constraint::table $context width rise $widths $widths [file join $folder width]]
    return $tasks
}

# Tables by kind and edge from the outcomes of those tasks
proc constraint::collect {corner tasks outcomes} {
    lassign [corners::constraint_grid $corner] d_slews g_slews widths
    set result [dict create d_slews $d_slews g_slews $g_slews widths $widths runs 0]
    foreach {key task} $tasks outcome $outcomes {
        lassign $key kind edge
        dict set result $kind $edge [dict get $outcome rows]
        dict incr result runs [dict get $outcome runs]
    }
    return $result
}
