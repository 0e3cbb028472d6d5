* Kit netlist that lacks sg13g2_inv_1
.subckt sg13g2_inv_2 Y A VDD VSS
R1 Y A 1k
.ends
