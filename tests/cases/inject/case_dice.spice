* DICE latch of four storage nodes with one clock inverter, an output
* inverter and a second copy Y of the output, which the spec file counts as
* a storage node so that one declared pair recovers
.subckt case_dice D GATE Q VDD VSS
XNC gb GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPC gb GATE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XND Db D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPD Db D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNT0 X0 GATE D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPT0 X0 gb D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNT1 X1 GATE Db VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPT1 X1 gb Db VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNT2 X2 GATE D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPT2 X2 gb D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNT3 X3 GATE Db VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPT3 X3 gb Db VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 X0 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 X0 X3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 X1 X2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 X1 X0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 X2 X3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 X2 X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 X3 X0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 X3 X2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNQ Q X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPQ Q X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNY Y X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPY Y X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
