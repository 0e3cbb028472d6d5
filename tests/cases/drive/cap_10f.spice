* Ideal 10 fF on D, Q held low through a resistor
.subckt cap_10f D GATE Q VDD VSS
C1 D VSS 10f
R1 Q VSS 1k
.ends
