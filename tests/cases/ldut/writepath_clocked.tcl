# LDUT write path with clocked write inverters

source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval ldut {
    # Roles of the clocked circuits, widths in um
    array set size {
        input_n 0.74 input_p 1.12
        copy_n 0.42 copy_p 0.64
        clock_n 0.42 clock_p 0.64
        drive_n 0.64 drive_p 1.0
        xdrive_n 0.64 xdrive_p 1.0
        qdrive_n 0.74 qdrive_p 1.12
        restore_n 0.42 restore_p 0.64
        qhold_n 0.42 qhold_p 0.64
        xhold_n 0.42 xhold_p 0.64
        delay_n 0.15 delay_p 0.22
        enable_n 0.42 enable_p 0.84
    }
}

# Clocked inverter, on while pgate is low and ngate high; tag names its
# stack nodes so that several can drive one node
proc ldut::clocked_inverter {in out pgate ngate role tag} {
    variable size
    device p ${out}_${tag}p $in VDD $size(${role}_p) [length $role]
    device p $out $pgate ${out}_${tag}p $size(${role}_p) [length $role]
    device n ${out}_${tag}n $in VSS $size(${role}_n) [length $role]
    device n $out $ngate ${out}_${tag}n $size(${role}_n) [length $role]
}

# Inverting C-element with clock devices next to the output, on while
# pgate is low and ngate high
proc ldut::clocked_celement {inputs out pgate ngate role} {
    variable size
    set above VDD
    set below VSS
    set step 0
    foreach input $inputs {
        incr step
        device p ${out}_hp$step $input $above $size(${role}_p)
        device n ${out}_hn$step $input $below $size(${role}_n)
        set above ${out}_hp$step
        set below ${out}_hn$step
    }
    device p $out $pgate $above $size(${role}_p)
    device n $out $ngate $below $size(${role}_n)
}

proc ldut::nor2 {a b out role} {
    variable size
    device p ${out}_p1 $a VDD $size(${role}_p)
    device p $out $b ${out}_p1 $size(${role}_p)
    device n $out $a VSS $size(${role}_n)
    device n $out $b VSS $size(${role}_n)
}

# Clocked LDUT latch. Options (a dict):
#   groups  written nodes of each clock copy, as {{S1 S2} {S3 S4} {X Q}}
#   late    clock of the restoring devices: -1 the copy that writes the
#           node, -2 the next copy, and 0 or more one enable for all of
#           them that many inverter pairs after the first copy
#   s3      module output that S3 is restored from
#   q       module output of the Q stage
#   x       Q to hold X through a transmission gate, or none for no X
#           and Q into the module instead
proc ldut::clocked_latch {name title options {changes {}}} {
    set groups [dict get $options groups]
    set late [dict get $options late]
    resized $changes {
        inverter D Db input

        # Clock copies, each a chain from GATE: ckbN low and ckN high
        # while GATE is high
        set copy {}
        set number 0
        foreach group $groups {
            incr number
            inverter GATE ckb$number copy
            inverter ckb$number ck$number clock
            foreach node $group {
                dict set copy $node $number
            }
        }

        # Restoring devices off as the writes open and back on only after
        # the delay, so that the module can settle from inputs held on
        # their own charge
        if {$late >= 0} {
            set tap ck1
            for {set stage 1} {$stage <= 2 * $late} {incr stage} {
                inverter $tap late$stage delay
                set tap late$stage
            }
            nor2 ck1 $tap hold enable
            inverter hold hold_b clock
        }
        foreach node [dict keys $copy] {
            if {$late >= 0} {
                dict set on $node [list hold_b hold]
                continue
            }
            set number [dict get $copy $node]
            if {$late == -2} {
                set number [expr {$number % [llength $groups] + 1}]
            }
            dict set on $node [list ck$number ckb$number]
        }

        # Writes from D through the input inverter
        foreach node [dict keys $copy] {
            set number [dict get $copy $node]
            set role [expr {$node in {Q X} ? "[string tolower $node]drive" : "drive"}]
            clocked_inverter Db $node ckb$number ck$number $role w
        }

        # Self-recovery module with clocked restoring inverters
        set third [expr {[dict get $options x] eq "none" ? "Q" : "X"}]
        foreach {out inputs node} [string map [list X $third] {S1b {S2 S4 X} S1 S2b {S1 S4 X} S2 S4b {S1 S2 X} S4}] {
            celement $inputs $out module
            clocked_inverter $out $node {*}[dict get $on $node] restore r
        }

        # S3, X and Q in hold
        clocked_inverter [dict get $options s3] S3 {*}[dict get $on S3] restore r
        celement {S2 S3} S5 element
        if {$third eq "X"} {
            lassign [dict get $on X] pgate ngate
            gate Q X $ngate $pgate xhold
        }
        clocked_celement [list S5 [dict get $options q]] Q {*}[dict get $on Q] qhold
    }
    write $name $title [expr {$third eq "X" ? "X" : ""}]
}

# Restoring devices on the write copies, then one late enable
set base {groups {{S1 S2} {S3 S4} {X Q}} late -1 s3 S4b q S4b x Q}
ldut::clocked_latch ldut_ci_probe "LDUT ci_probe: clocked writes from one input inverter, restoring devices on the write copies" $base
ldut::clocked_latch ldut_ci_late1 "LDUT ci_late1: restoring devices enabled one inverter pair after the writes close, S3 from S1b" \
    [dict merge $base {late 1 s3 S1b}]

# Low threshold of the first clock inverters, which close the writes later
ldut::clocked_latch ldut_ci_skew "LDUT ci_skew: as ci_late1, first clock inverters of low threshold, X write wider" \
    [dict merge $base {late 1 s3 S1b}] {copy_n 0.64 copy_p 0.3 xdrive_n 0.84 xdrive_p 1.4}
ldut::clocked_latch ldut_ci_nox "LDUT ci_nox: as ci_skew without X, Q into the module, stronger restoring stages" \
    [dict merge $base {late 1 s3 S1b x none groups {{S1 S2} {S3 S4} {Q}}}] \
    {copy_n 0.64 copy_p 0.3 restore_n 0.64 restore_p 0.96 module_n 0.64 module_p 0.96 qhold_n 0.84 qhold_p 1.28}

# Wider module and first clock inverters of a wide NMOS
set wide {copy_n 0.84 copy_p 0.42 restore_n 0.64 restore_p 0.96
    module_n 0.84 module_p 1.28 qhold_n 0.84 qhold_p 1.6}
set open {s3 S1b x none groups {{S1 S2} {S3 S4} {Q}}}
ldut::clocked_latch ldut_ci_wide "LDUT ci_wide: as ci_nox, wider module, restoring devices on the write copies" \
    [dict merge $base $open] $wide
ldut::clocked_latch ldut_ci_wide_late "LDUT ci_wide_late: as ci_wide, restoring devices enabled one inverter pair late" \
    [dict merge $base $open {late 1}] $wide
ldut::clocked_latch ldut_ci_next "LDUT ci_next: as ci_wide, restoring devices of each group on the next copy" \
    [dict merge $base $open {late -2}] $wide
ldut::clocked_latch ldut_ci_next_s5 "LDUT ci_next_s5: as ci_next, wider S5 stage" \
    [dict merge $base $open {late -2}] [concat $wide {element_n 0.64 element_p 0.96}]

# Wider input inverter, which sharpens Db at slow D ramps
ldut::clocked_latch ldut_ci_fast "LDUT ci_fast: as ci_next_s5, input inverter 1.5 times as wide" \
    [dict merge $base $open {late -2}] [concat $wide {element_n 0.64 element_p 0.96 input_n 1.12 input_p 1.68}]
ldut::clocked_latch ldut_ci_faster "LDUT ci_faster: as ci_next_s5, input inverter twice as wide" \
    [dict merge $base $open {late -2}] [concat $wide {element_n 0.64 element_p 0.96 input_n 1.48 input_p 2.24}]
