# LDUT latch readings for the pair study
#
# Writes one flat netlist a reading of Section 3.1 of the reference paper,
# with kit devices, for inject/pairs.tcl and inject/nodes.tcl.

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Readings A and B: S1, S2 and S4 written from D, S3 written from D and in
# hold floating (A) or fed back from Q (B), one clock inverter
proc ldut::reading {name title {feedback {}}} {
    inverter GATE ckb clock
    gate D S1 GATE ckb write
    gate D S2 GATE ckb write
    gate D S4 GATE ckb write
    gate D S3 GATE ckb write
    if {$feedback ne ""} {
        gate $feedback S3 ckb GATE hold
    }
    celement {S2 S4} S1b module
    inverter S1b S1 narrow
    celement {S1 S4} S2b module
    inverter S2b S2 narrow
    celement {S1 S2} S4b module
    inverter S4b S4 narrow
    celement {S2 S3} S5 element
    clocked S5 S4b GATE ckb Q
    write $name $title
}

# Repair: Q is the third input of every module C-element, the fourth gate
# feeds S3 from S4 in hold, and two clock inverters each drive half of
# the gates
proc ldut::repair {{name ldut_repair} {feed S4} {clocks {ckb1 ckb2}} {s4 narrow}} {
    lassign $clocks first second
    if {$first ne $second} {
        inverter GATE $first clock
    }
    inverter GATE $second clock
    gate D S1 GATE $first write
    gate D S2 GATE $first write
    gate D S3 GATE $second write
    gate $feed S3 $second GATE hold
    celement {S2 S4 Q} S1b module
    inverter S1b S1 narrow
    celement {S1 S4 Q} S2b module
    inverter S2b S2 narrow
    celement {S1 S2 Q} S4b module
    inverter S4b S4 $s4
    celement {S2 S3} S5 element
    clocked S5 S4b GATE $second Q
    write $name "LDUT repair: Q into the module's C-elements, S3 from $feed in hold, clock from [join [lsort -unique $clocks] { and }]"
}

# Direct write: D also writes S4, and the module's third input is X,
# which follows D while GATE is high and Q in hold. Options are
# s3_from_s4b (S3 driven from S4b in hold, not joined to S4), q_written
# (Q written from D, the Q stage a plain C-element) and tristate (module
# inverters off while GATE is high).
proc ldut::direct {name title options {changes {}}} {
    resized $changes {
        inverter GATE ckb1 clock
        inverter GATE ckb2 clock

        # Write gates. X and Q are written on ckb2, apart from S1, S2 and
        # S4, because one strike that wrote D into all of them would flip
        # the module. X is held from Q on ckb1, so a ckb2 strike does not
        # also weaken that hold.
        gate D S1 GATE ckb1 write
        gate D S2 GATE ckb1 write
        gate D S4 GATE ckb1 write
        gate D S3 GATE ckb2 write
        gate D X GATE ckb2 hold
        gate Q X ckb1 GATE hold
        if {"q_written" in $options} {
            gate D Q GATE ckb2 write
        }

        # S3 in hold
        if {"s3_from_s4b" in $options} {
            tristate S4b S3 GATE ckb2 hold
        } else {
            gate S4 S3 ckb2 GATE hold
        }

        # Self-recovery module
        foreach {out inputs node} {S1b {S2 S4 X} S1 S2b {S1 S4 X} S2 S4b {S1 S2 X} S4} {
            celement $inputs $out module
            if {"tristate" in $options} {
                tristate $out $node GATE ckb2 narrow
            } else {
                inverter $out $node narrow
            }
        }

        # Output
        celement {S2 S3} S5 element
        if {"q_written" in $options} {
            celement {S5 S4b} Q output
        } else {
            clocked S5 S4b GATE ckb2 Q
        }
    }
    write $name $title X
}

ldut::reading ldut_reading_a "LDUT reading A: S3 precharged from D and floating in hold"
ldut::reading ldut_reading_b "LDUT reading B: S3 fed back from Q in hold" Q
ldut::repair
ldut::repair ldut_repair_q Q
ldut::repair ldut_repair_one_clock S4 {ckb ckb}
ldut::repair ldut_repair_wide_s4 S4 {ckb1 ckb2} module

# Direct-write variants
set direct_sizes {write_p 1.12 narrow_l 0.26}
ldut::direct ldut_x52 "LDUT x52: D writes S4 and X, X into the module's C-elements" \
    {} $direct_sizes
ldut::direct ldut_x54 "LDUT x54: as x52, S3 from a clocked inverter of S4b in hold" \
    {s3_from_s4b} $direct_sizes
ldut::direct ldut_x54q "LDUT x54q: as x54, Q written from D, Q stage a C-element" \
    {s3_from_s4b q_written} $direct_sizes
ldut::direct ldut_x54q_tri "LDUT x54q_tri: as x54q, module inverters off while GATE is high" \
    {s3_from_s4b q_written tristate} $direct_sizes

# Resizings of x54q
ldut::direct ldut_x54q_wide_write "LDUT x54q_wide_write: x54q with write gates of 0.84/1.40 um" \
    {s3_from_s4b q_written} {write_n 0.84 write_p 1.40 narrow_l 0.26}
ldut::direct ldut_x54q_long_module "LDUT x54q_long_module: x54q with module inverters of L = 0.39 um" \
    {s3_from_s4b q_written} {write_p 1.12 narrow_l 0.39}
