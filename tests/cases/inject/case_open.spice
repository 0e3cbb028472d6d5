* Latch whose feedback inverter reads VSS instead of Xb
.subckt case_open D GATE Q VDD VSS
XNG gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPG gb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNT D GATE X VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPT D gb X VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNX Xb X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPX Xb X VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNF1 m2 VSS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNF2 X gb m2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPF1 m1 VSS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPF2 X GATE m1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNQ Q Xb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPQ Q Xb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
