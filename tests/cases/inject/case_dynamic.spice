* Latch with no feedback, whose node X holds only its own charge on a 10 fF load
.subckt case_dynamic D GATE Q VDD VSS
XNG gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPG gb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNT D GATE X VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPT D gb X VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
CX X VSS 10f
XNX Xb X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPX Xb X VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNQ Q Xb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPQ Q Xb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
