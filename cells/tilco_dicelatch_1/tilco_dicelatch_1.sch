v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_D lab=D}
C {ipin.sym} -300 40 0 0 {name=p_GATE lab=GATE}
C {opin.sym} -300 80 0 0 {name=p_Q lab=Q}
C {iopin.sym} -300 120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=NC0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=ckb0}
C {lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PC0 l=0.13u w=3.36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=ckb0}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=NC1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 220 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=PC1 l=0.13u w=3.36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 220 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=ND l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=Db}
C {lab_pin.sym} 420 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PD l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 sig_type=std_logic lab=Db}
C {lab_pin.sym} 420 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=NT0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=X0}
C {lab_pin.sym} 620 330 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=PT0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l29 sig_type=std_logic lab=X0}
C {lab_pin.sym} 620 -30 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=ckb0}
C {lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=NT1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 330 0 0 {name=l34 sig_type=std_logic lab=Db}
C {lab_pin.sym} 780 300 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=PT1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 -30 0 0 {name=l38 sig_type=std_logic lab=Db}
C {lab_pin.sym} 780 0 0 0 {name=l39 sig_type=std_logic lab=ckb0}
C {lab_pin.sym} 820 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=NT2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 330 0 0 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 980 300 0 0 {name=l43 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=PT2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l45 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 -30 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 980 0 0 0 {name=l47 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 1020 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=NT3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1220 330 0 0 {name=l50 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1180 300 0 0 {name=l51 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PT3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l53 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1220 -30 0 0 {name=l54 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1180 0 0 0 {name=l55 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 1220 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=N0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l57 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1420 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l59 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1420 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=P0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l61 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1420 -30 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l63 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1420 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=N1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l65 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1620 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l67 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=P1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l69 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1620 -30 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l71 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1620 0 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=N2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l73 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1820 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l75 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1820 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=P2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l77 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1820 -30 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l79 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1820 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=N3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l81 sig_type=std_logic lab=X3}
C {lab_pin.sym} 2020 330 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l83 sig_type=std_logic lab=X0}
C {lab_pin.sym} 2020 300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=P3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l85 sig_type=std_logic lab=X3}
C {lab_pin.sym} 2020 -30 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l87 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2020 0 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=NQ l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 330 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=l91 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2220 300 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=PQ l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -30 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l95 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2220 0 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ntap1.sym} 2500 0 0 0 {name=TVDD model=ntap1 spiceprefix=X w=10.08e-6 l=0.30e-6}
C {lab_pin.sym} 2500 -30 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 30 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ntap1.sym} 2700 0 0 0 {name=RP0 model=ntap1 spiceprefix=X w=9.0e-6 l=0.30e-6}
C {lab_pin.sym} 2700 -30 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 30 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ntap1.sym} 2900 0 0 0 {name=RP1 model=ntap1 spiceprefix=X w=9.0e-6 l=0.30e-6}
C {lab_pin.sym} 2900 -30 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 30 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ptap1.sym} 2500 300 0 0 {name=TVSS model=ptap1 spiceprefix=X w=10.08e-6 l=0.30e-6}
C {lab_pin.sym} 2500 270 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 330 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 2700 300 0 0 {name=RN0 model=ptap1 spiceprefix=X w=9.0e-6 l=0.30e-6}
C {lab_pin.sym} 2700 270 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 330 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 2900 300 0 0 {name=RN1 model=ptap1 spiceprefix=X w=9.0e-6 l=0.30e-6}
C {lab_pin.sym} 2900 270 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 330 0 0 {name=l212 sig_type=std_logic lab=VSS}
