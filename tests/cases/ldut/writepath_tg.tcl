# LDUT write paths with transmission gates

source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval ldut {
    variable size
    array set size {
        input_n 0.55 input_p 0.84
        drive_n 0.84 drive_p 1.26
        first_n 0.42 first_p 0.64
        second_n 0.42 second_p 0.64
        delay_n 0.3 delay_p 0.42
        restore_n 0.42 restore_p 0.64
        keeper_n 0.64 keeper_p 1.26
        qwrite_n 0.84 qwrite_p 1.26
        xwrite_n 0.42 xwrite_p 0.64
        xhold_n 0.42 xhold_p 0.64
        module4_n 0.64 module4_p 1.26
        qout_n 0.74 qout_p 1.12
    }
}

# Value of an option of a variant, or its default
proc ldut::option {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

# Clock-controlled C-element that is off while GATE is high; the clock
# devices are next to the output
proc ldut::held {a b out pgate ngate role} {
    variable size
    device p ${out}_p1 $a VDD $size(${role}_p) [length $role]
    device p ${out}_p2 $b ${out}_p1 $size(${role}_p) [length $role]
    device p $out $pgate ${out}_p2 $size(${role}_p) [length $role]
    device n ${out}_n1 $a VSS $size(${role}_n) [length $role]
    device n ${out}_n2 $b ${out}_n1 $size(${role}_n) [length $role]
    device n $out $ngate ${out}_n2 $size(${role}_n) [length $role]
}

# x54q behind a shared two-inverter input stage
proc ldut::buffered {name title changes} {
    resized $changes {
        inverter D Dn input
        inverter Dn Dp drive
        inverter GATE ckb1 clock
        inverter GATE ckb2 clock

        # Write gates
        gate Dp S1 GATE ckb1 write
        gate Dp S2 GATE ckb1 write
        gate Dp S4 GATE ckb1 write
        gate Dp S3 GATE ckb2 write
        gate Dp X GATE ckb2 hold
        gate Q X ckb1 GATE hold
        gate Dp Q GATE ckb2 write
        tristate S4b S3 GATE ckb2 hold

        # Self-recovery module and output
        foreach {out inputs node} {S1b {S2 S4 X} S1 S2b {S1 S4 X} S2 S4b {S1 S2 X} S4} {
            celement $inputs $out module
            inverter $out $node narrow
        }
        celement {S2 S3} S5 element
        celement {S5 S4b} Q output
    }
    write $name $title X
}

# Contention-free write: the paper's four gates write S1 to S4 from the
# input stage, X and Q are written from it too, and every device that
# restores a written node is off while GATE is high. Each clock copy is a
# chain GATE, ckbN, ckN. With late set, the restoring devices take
# ckdN = inv(ckN) on their NMOS and, for late both, ckeN = inv(ckdN) on
# their PMOS, so that the module settles on dynamically held inputs
# before they start. With close late the write PMOS turns off on ckdN,
# because a slow GATE ramp otherwise turns it off before the NMOS and a
# rising write is left at the NMOS threshold drop.
#
# With data Dn the gates take the one input inverter's output, so S1 to
# S4, X and the keeper's output Qb hold the inverse of their usual value,
# and an inverter drives Q from Qb.
proc ldut::free {name title groups options {changes {}}} {
    resized $changes {
        set late [option $options late none]
        set close [option $options close early]
        set xwrite [option $options xwrite gate]
        set xhold [option $options xhold gate]
        set qwrite [option $options qwrite inverter]
        set data [option $options data Dp]
        if {$data eq "Dn" && $xwrite ne "gate"} {
            error "$name: with one input inverter X is written by a gate"
        }

        # Input stage
        inverter D Dn input
        if {$data eq "Dp"} {
            inverter Dn Dp drive
        }

        # Clock copies
        set index 0
        foreach group $groups {
            incr index
            inverter GATE ckb$index first
            inverter ckb$index ck$index second
            set restore_n ckb$index
            set restore_p ck$index
            if {$late ne "none"} {
                inverter ck$index ckd$index delay
                set restore_n ckd$index
            }
            if {$late eq "both"} {
                inverter ckd$index cke$index delay
                set restore_p cke$index
            }
            set write_p ckb$index
            if {$close eq "late"} {
                set write_p ckd$index
            }
            foreach node $group {
                set write($node) [list ck$index $write_p]
                set hold($node) [list $restore_n $restore_p]
            }
        }

        # Write devices
        foreach node {S1 S2 S3 S4} {
            lassign $write($node) on off
            gate $data $node $on $off write
        }
        lassign $write(X) on off
        if {$xwrite eq "gate"} {
            gate $data X $on $off xwrite
        } else {
            tristate Dn X $off $on xwrite
        }
        lassign $write(Q) on off
        if {$data eq "Dn"} {
            gate Dn Qb $on $off qwrite
        } elseif {$qwrite eq "gate"} {
            gate $data Q $on $off qwrite
        } else {
            tristate Dn Q $off $on qwrite
        }

        # Restoring devices, off while GATE is high
        foreach {node from} {S1 S1b S2 S2b S4 S4b S3 S4b} {
            lassign $hold($node) on off
            tristate $from $node $off $on restore
        }
        set kept [expr {$data eq "Dn" ? "Qb" : "Q"}]
        lassign $hold(X) on off
        if {$xhold eq "inverter"} {
            tristate Q X $off $on xhold
        } else {
            gate $kept X $on $off xhold
        }
        lassign $hold(Q) on off
        held S5 S4b $kept $off $on keeper
        if {$data eq "Dn"} {
            inverter Qb Q qout
        }

        # Self-recovery module and standard C-element
        celement {S2 S4 X} S1b module
        celement {S1 S4 X} S2b module
        celement {S1 S2 X} S4b module4
        celement {S2 S3} S5 element
    }
    write $name $title [expr {$data eq "Dn" ? {X Qb} : "X"}]
}

ldut::buffered ldut_x54q_buffered "LDUT x54q_buffered: x54q behind a two-inverter input stage" \
    {write_p 1.12 narrow_l 0.26 input_n 0.55 input_p 0.84 drive_n 1.92 drive_p 2.56}

# Contention-free variants, three clock copies
set groups {{S1 S2} {S3 S4} {X Q}}
set sizes {module_n 0.42 module_p 0.84 module4_n 0.42 module4_p 0.84
    element_n 0.42 element_p 0.84 keeper_n 0.42 keeper_p 0.84}
ldut::free ldut_tg2 "LDUT tg2: contention-free, gates from two input inverters, restoring devices late" \
    $groups {late both} {module_n 0.64 module_p 1.26 element_n 0.42 element_p 0.84}
ldut::free ldut_tg1 "LDUT tg1: contention-free, gates from one input inverter, inverted storage" \
    $groups {late both data Dn} [concat $sizes {input_n 1.6 input_p 2.4}]
ldut::free ldut_tg1_close "LDUT tg1_close: as tg1, write PMOS closing on ckdN" \
    $groups {late both data Dn close late} [concat $sizes {input_n 1.6 input_p 2.4}]
ldut::free ldut_tg1_skew "LDUT tg1_skew: as tg1_close, input and clock thresholds skewed" \
    $groups {late both data Dn close late} [concat $sizes {input_n 1.2 input_p 2.4 first_n 0.64 first_p 0.3}]
ldut::free ldut_tg1_hold "LDUT tg1_hold: as tg1_skew, X held by a clocked inverter from Q, stronger Q and S4b stages" \
    $groups {late both data Dn close late xhold inverter} \
    [concat $sizes {input_n 1.2 input_p 2.4 first_n 0.64 first_p 0.3 keeper_n 0.64 keeper_p 1.26
        module4_n 0.64 module4_p 1.26 xhold_n 0.64 xhold_p 0.84}]
