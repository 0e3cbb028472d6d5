# Strikes at the closing edge after a write

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join $inject_dir .. common corners.tcl]

namespace eval edge {
    # Strike peaks at the closing edge and this much later, in ps
    variable later_ps 100

    # Hold end after the closing edge, and time step limit
    variable settle_ns 4.0
    variable tmax_ps 10

    # Start of the D edge, so that the latch is transparent well before
    variable start_ns 0.5

    # Grid point of the kit's constraint grid for D and GATE slews
    variable grid_index 1

    # Tightness: at this share of the stated lead some strike must fail
    variable tightness 0.9

    # Bisection of the hardened setup: steps and range, in ns
    variable steps 8
    variable range {0.0 1.5}
}

# Time of the strike current's peak after its start, in ns
proc edge::peak_ns {} {
    return [bench::peak_ns]
}

# Ramps of D and GATE at the grid point of a corner, in ns
proc edge::ramps {corner} {
    variable grid_index
    lassign [corners::constraint_grid [dict create name $corner]] d_slews g_slews
    set d_slew [lindex $d_slews $grid_index]
    set g_slew [lindex $g_slews $grid_index]
    return [list [expr {$d_slew / 0.6}] [expr {$g_slew / 0.6}] $d_slew $g_slew]
}

# Deck of one strike item: D and GATE move by parameters, and each
# target has a source into it from VDD and one out of it to VSS
proc edge::deck {context targets ramps path} {
    lassign $ramps d_ramp g_ramp
    set vdd [dict get $context vdd]
    set lines [bench::preamble $context "edge strikes of [dict get $context cell] at [join $targets {, }]"]
    set parameters [list "qs=1f" "tr=${bench::rise_ps}p" "tf=${bench::fall_ps}p" "t0=1n" \
        "dold=0" "dnew=1" "dt1=0.5n" "gt1=2n"]
    set index 0
    foreach net $targets {
        incr index
        lappend parameters "up$index=0" "down$index=0"
    }
    lappend lines ".param [join $parameters]" \
        "vin_D D 0 PWL(0 {dold*$vdd} {dt1} {dold*$vdd} {dt1+${d_ramp}n} {dnew*$vdd})" \
        "vin_GATE GATE 0 PWL(0 $vdd {gt1} $vdd {gt1+${g_ramp}n} 0)"
    lappend lines {*}[bench::strike_sources $targets]
    spice::write $path $lines
}

# One run: D moves from old to new with its 50 % point lead ns before
# GATE's; each target is pushed up or down by charge fC with its peak
# offset ns after the closing edge. Returns the end value of every net
# and the delivered charge of each target.
proc edge::run {context session ramps old new lead pushes charge offset} {
    variable settle_ns
    variable tmax_ps
    variable start_ns
    lassign $ramps d_ramp g_ramp
    set close [expr {$start_ns + $d_ramp / 2.0 + $lead}]
    set end [expr {$close + $g_ramp / 2.0 + $settle_ns}]
    set commands [list "alterparam dold=$old" "alterparam dnew=$new" \
        [format "alterparam dt1=%.6fn" $start_ns] [format "alterparam gt1=%.6fn" [expr {$close - $g_ramp / 2.0}]] \
        [format "alterparam t0=%.6fn" [expr {$close + $offset - [peak_ns]}]] \
        [format "alterparam qs=%.6gf" $charge]]
    set index 0
    foreach push $pushes {
        incr index
        lappend commands "alterparam up$index=[expr {$push eq "up"}]" "alterparam down$index=[expr {$push eq "down"}]"
    }
    lappend commands "reset" [format "tran 10p %.4fn 0 %dp" $end $tmax_ps]
    set index 0
    foreach net [dict get $context ports] {
        lappend commands [format "meas tran tb_end%d find v(%s) at=%.4fn" [incr index] $net [expr {$end - 0.001}]]
    }
    set index 0
    foreach push $pushes {
        incr index
        lappend commands [format "meas tran tb_qup%d integ i(vsource%d) from=0 to=%.4fn" $index $index $end] \
            [format "meas tran tb_qdown%d integ i(vsink%d) from=0 to=%.4fn" $index $index $end]
    }
    lappend commands "destroy all"
    set values [spice::values [spice::send $session [join $commands \n]]]
    incr bench::runs
    set result [dict create end {}]
    set index 0
    foreach net [dict get $context ports] {
        dict set result end $net [spice::value $values tb_end[incr index]]
    }
    if {$charge > 0} {
        set index 0
        foreach push $pushes {
            incr index
            set delivered [expr {([spice::value $values tb_qup$index] + [spice::value $values tb_qdown$index]) * 1e15}]
            if {![bench::delivered_ok $delivered $charge]} {
                error [format "charge delivered by strike %d is %.4g fC, not %.4g fC" $index $delivered $charge]
            }
        }
    }
    return $result
}

# Judged nets more than the limit away from the right values at the end
proc edge::wrong {context result right} {
    set vdd [dict get $context vdd]
    set wrong {}
    foreach net [dict get $context judged] {
        if {abs([dict get $result end $net] - [dict get $right $net]) > $bench::limit * $vdd} {
            lappend wrong $net
        }
    }
    return $wrong
}

# Strike items of a set: each net alone and each pair, pushed toward the
# value it held before the write; a net whose old and new values are the
# same, a clock net among them, is pushed both ways
proc edge::items {context nets pairs before after} {
    set vdd [dict get $context vdd]
    set items {}
    foreach targets [concat [lmap net $nets {list $net}] $pairs] {
        set pushes {{}}
        foreach net $targets {
            set old [expr {[dict get $before $net] > $vdd / 2.0}]
            set new [expr {[dict get $after $net] > $vdd / 2.0}]
            set ways [expr {$old == $new ? {up down} : ($old ? "up" : "down")}]
            set grown {}
            foreach push $pushes {
                foreach way $ways {
                    lappend grown [concat $push $way]
                }
            }
            set pushes $grown
        }
        foreach push $pushes {
            lappend items [dict create targets $targets pushes $push \
                name "[join $targets +] [join $push +]"]
        }
    }
    return $items
}

# Reference runs of one D edge: the end values with the old value held
# and after a write far ahead, with no strike
proc edge::references {context ramps new folder} {
    variable range
    file mkdir $folder
    set deck [file join $folder reference.cir]
    deck $context {} $ramps $deck
    set session [spice::start $folder $deck]
    try {
        set old [expr {1 - $new}]
        set before [dict get [run $context $session $ramps $old $old [lindex $range 1] {} 0 0] end]
        set after [run $context $session $ramps $old $new [lindex $range 1] {} 0 0]
    } finally {
        spice::stop $session
    }
    set vdd [dict get $context vdd]
    foreach net [dict get $context judged] {
        set level [dict get $after end $net]
        if {min(abs($level), abs($level - $vdd)) > $bench::limit * $vdd} {
            error [format "the write far ahead leaves %s at %.3f V, off its rail" $net $level]
        }
    }
    set output [cellnet::find [dict get $context netlist] Q]
    if {([dict get $before $output] > $vdd / 2.0) == ([dict get $after end $output] > $vdd / 2.0)} {
        error "the write far ahead leaves Q at its old value"
    }
    return [list $before [dict get $after end]]
}

# Strikes of the items at one lead, each in its own session and at both
# peak times; returns the misses. With first set, an item stops at its
# first miss and the whole stops once any item has missed.
proc edge::strikes {context ramps new lead items right charge folder jobs {first 0}} {
    set tasks {}
    set index 0
    foreach item $items {
        lappend tasks [list edge::item_task $context $ramps $new $lead $item $right $charge \
            [file join $folder item[incr index]] $first]
    }
    set misses {}
    foreach found [pool::run $tasks $jobs] {
        lappend misses {*}$found
    }
    return $misses
}

proc edge::item_task {context ramps new lead item right charge folder first} {
    variable later_ps
    if {$first && $::edge::missed} {
        return {}
    }
    file mkdir $folder
    set deck [file join $folder edge.cir]
    deck $context [dict get $item targets] $ramps $deck
    set session [spice::start $folder $deck]
    set misses {}
    try {
        foreach offset [list 0.0 [expr {$later_ps * 1e-3}]] {
            set result [run $context $session $ramps [expr {1 - $new}] $new $lead \
                [dict get $item pushes] $charge $offset]
            set wrong [wrong $context $result $right]
            if {[llength $wrong]} {
                lappend misses [format "%s, peak %g ps after the edge: %s wrong" \
                    [dict get $item name] [expr {$offset * 1e3}] [join $wrong {, }]]
                set ::edge::missed 1
                if {$first} {
                    break
                }
            }
        }
    } finally {
        spice::stop $session
    }
    return $misses
}

# Decision of the edge check from the misses at the stated lead and at
# the tightness share of it, and from the stated figure itself
proc edge::verdict {stated misses short_misses} {
    if {$stated eq ""} {
        error "the spec file states no hardened setup for this corner and D edge"
    }
    return [dict create recovered [expr {[llength $misses] == 0}] \
        tight [expr {[llength $short_misses] > 0}]]
}

# Hardened setup of the spec file for a corner and D edge, or ""
proc edge::stated {spec corner edge} {
    if {![dict exists $spec hardened_setup $corner $edge]} {
        return ""
    }
    return [dict get $spec hardened_setup $corner $edge]
}

# Edge check of both D edges at one corner, after the node bench: the
# strike set is every net above the pair charge and every recovered pair
proc edge::check {context nets pairs charge} {
    variable tightness
    set corner [dict get $context options corner]
    set spec [dict get $context spec]
    set ramps [ramps $corner]
    set jobs [dict get $context options jobs]
    set figures {}
    foreach new {1 0} edge {rise fall} {
        set stated [stated $spec $corner $edge]
        if {$stated eq ""} {
            error "[dict get $context cell]: the spec file states no hardened setup at $corner for D $edge"
        }
        set folder [file join [dict get $context dir] edge $edge]
        lassign [references $context $ramps $new [file join $folder reference]] before right
        set items [items $context $nets $pairs $before $right]
        puts [format "edge check, D %s at %s: %d strikes at %.4g fC, stated lead %.4g ns" \
            $edge $corner [llength $items] $charge $stated]
        set ::edge::missed 0
        set misses [strikes $context $ramps $new $stated $items $right $charge [file join $folder stated] $jobs]
        set ::edge::missed 0
        set short_misses [strikes $context $ramps $new [expr {$tightness * $stated}] $items $right $charge \
            [file join $folder short] $jobs 1]
        set verdict [verdict $stated $misses $short_misses]
        foreach miss $misses {
            puts "edge miss, D $edge at the stated lead: $miss"
        }
        if {[llength $short_misses]} {
            puts "edge, D $edge at [expr {$tightness}] times the lead: [lindex $short_misses 0]"
        } else {
            puts "edge, D $edge: every strike recovers at [expr {$tightness}] times the lead as well"
        }
        dict set figures edge_misses_$edge [llength $misses]
        dict set figures edge_tight_$edge [dict get $verdict tight]
    }
    return $figures
}

# Least lead at which every strike recovers, by bisection; both ends
# are run first, and a range whose ends do not differ is an error
proc edge::find {context nets pairs charge new} {
    variable steps
    variable range
    set ramps [ramps [dict get $context options corner]]
    set jobs [dict get $context options jobs]
    set folder [file join [dict get $context dir] find [expr {$new ? "rise" : "fall"}]]
    lassign [references $context $ramps $new [file join $folder reference]] before right
    set items [items $context $nets $pairs $before $right]
    lassign $range low high
    set ::edge::missed 0
    set misses [strikes $context $ramps $new $high $items $right $charge [file join $folder high] $jobs]
    if {[llength $misses]} {
        error [format "strikes still fail at a lead of %.4g ns: %s" $high [join $misses {; }]]
    }
    set ::edge::missed 0
    if {![llength [strikes $context $ramps $new $low $items $right $charge [file join $folder low] $jobs 1]]} {
        error [format "every strike recovers at a lead of %.4g ns, the lower end of the range" $low]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set ::edge::missed 0
        set found [strikes $context $ramps $new $middle $items $right $charge [file join $folder step$step] $jobs 1]
        if {[llength $found]} {
            set low $middle
        } else {
            set high $middle
        }
        puts [format "hardened setup, D %s: %.4g to %.4g ns after step %d" \
            [expr {$new ? "rising" : "falling"}] $low $high $step]
    }
    return $high
}
