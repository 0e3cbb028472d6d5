.subckt ringcase X Xb VDD VSS
MNX X Xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPX X Xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNXB Xb X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPXB Xb X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
RTVDD VDD VDD ntap1 A=1e-12 P=1e-05
RRP VDD VDD ntap1 A=4e-12 P=3e-05
RTVSS VSS VSS ptap1 A=1e-12 P=1e-05
RRN VSS VSS ptap1 A=4e-12 P=3e-05
.ends
