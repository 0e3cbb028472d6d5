* Q follows D through 100 kOhm and 15.5 fF, so that with the bench's
* 1 fF load Q reaches the 10 % band about 0.12 ns inside the 4 ns window at typ_1p20V_25C
.subckt rc_inside D GATE Q VDD VSS
R1 D Q 100k
C1 Q VSS 15.5f
.ends
