* Latch with a hold gate across a declared pair
.subckt case_latch D GATE Q VDD VSS
MM1 ckb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM2 ckb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM3 D GATE S1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MM4 S2 ckb S1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM5 Q S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM6 Q S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM7 S2 Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM8 S2 Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ends
