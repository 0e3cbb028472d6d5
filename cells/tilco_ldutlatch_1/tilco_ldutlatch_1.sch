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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 220 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 220 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M5 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 330 0 0 {name=l18 sig_type=std_logic lab=S1}
C {lab_pin.sym} 380 300 0 0 {name=l19 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 -30 0 0 {name=l22 sig_type=std_logic lab=S1}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 330 0 0 {name=l26 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 -30 0 0 {name=l30 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 330 0 0 {name=l34 sig_type=std_logic lab=S3}
C {lab_pin.sym} 780 300 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M10 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l37 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 -30 0 0 {name=l38 sig_type=std_logic lab=S3}
C {lab_pin.sym} 780 0 0 0 {name=l39 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 820 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1020 330 0 0 {name=l42 sig_type=std_logic lab=S3}
C {lab_pin.sym} 980 300 0 0 {name=l43 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M12 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l45 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1020 -30 0 0 {name=l46 sig_type=std_logic lab=S3}
C {lab_pin.sym} 980 0 0 0 {name=l47 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M13 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l49 sig_type=std_logic lab=S1b_p1}
C {lab_pin.sym} 1220 -30 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l51 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M14 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l53 sig_type=std_logic lab=S1b_n1}
C {lab_pin.sym} 1220 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l55 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1220 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M15 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l57 sig_type=std_logic lab=S1b_p2}
C {lab_pin.sym} 1420 -30 0 0 {name=l58 sig_type=std_logic lab=S1b_p1}
C {lab_pin.sym} 1380 0 0 0 {name=l59 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1420 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M16 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l61 sig_type=std_logic lab=S1b_n2}
C {lab_pin.sym} 1420 330 0 0 {name=l62 sig_type=std_logic lab=S1b_n1}
C {lab_pin.sym} 1380 300 0 0 {name=l63 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1420 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M17 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l65 sig_type=std_logic lab=S1b}
C {lab_pin.sym} 1620 -30 0 0 {name=l66 sig_type=std_logic lab=S1b_p2}
C {lab_pin.sym} 1580 0 0 0 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M18 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l69 sig_type=std_logic lab=S1b}
C {lab_pin.sym} 1620 330 0 0 {name=l70 sig_type=std_logic lab=S1b_n2}
C {lab_pin.sym} 1580 300 0 0 {name=l71 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 300 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l73 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1820 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l75 sig_type=std_logic lab=S1b}
C {lab_pin.sym} 1820 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M20 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l77 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1820 -30 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l79 sig_type=std_logic lab=S1b}
C {lab_pin.sym} 1820 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M21 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l81 sig_type=std_logic lab=S2b_p1}
C {lab_pin.sym} 2020 -30 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l83 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2020 0 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M22 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l85 sig_type=std_logic lab=S2b_n1}
C {lab_pin.sym} 2020 330 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l87 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2020 300 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M23 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l89 sig_type=std_logic lab=S2b_p2}
C {lab_pin.sym} 2220 -30 0 0 {name=l90 sig_type=std_logic lab=S2b_p1}
C {lab_pin.sym} 2180 0 0 0 {name=l91 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2220 0 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=M24 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l93 sig_type=std_logic lab=S2b_n2}
C {lab_pin.sym} 2220 330 0 0 {name=l94 sig_type=std_logic lab=S2b_n1}
C {lab_pin.sym} 2180 300 0 0 {name=l95 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2220 300 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M25 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l97 sig_type=std_logic lab=S2b}
C {lab_pin.sym} 2420 -30 0 0 {name=l98 sig_type=std_logic lab=S2b_p2}
C {lab_pin.sym} 2380 0 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 0 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M26 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l101 sig_type=std_logic lab=S2b}
C {lab_pin.sym} 2420 330 0 0 {name=l102 sig_type=std_logic lab=S2b_n2}
C {lab_pin.sym} 2380 300 0 0 {name=l103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 300 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l105 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2620 330 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 300 0 0 {name=l107 sig_type=std_logic lab=S2b}
C {lab_pin.sym} 2620 300 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M28 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l109 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2620 -30 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l111 sig_type=std_logic lab=S2b}
C {lab_pin.sym} 2620 0 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M29 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l113 sig_type=std_logic lab=S4b_p1}
C {lab_pin.sym} 2820 -30 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l115 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2820 0 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M30 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l117 sig_type=std_logic lab=S4b_n1}
C {lab_pin.sym} 2820 330 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 300 0 0 {name=l119 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2820 300 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M31 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l121 sig_type=std_logic lab=S4b_p2}
C {lab_pin.sym} 3020 -30 0 0 {name=l122 sig_type=std_logic lab=S4b_p1}
C {lab_pin.sym} 2980 0 0 0 {name=l123 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3020 0 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=M32 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l125 sig_type=std_logic lab=S4b_n2}
C {lab_pin.sym} 3020 330 0 0 {name=l126 sig_type=std_logic lab=S4b_n1}
C {lab_pin.sym} 2980 300 0 0 {name=l127 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3020 300 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M33 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l129 sig_type=std_logic lab=S4b}
C {lab_pin.sym} 3220 -30 0 0 {name=l130 sig_type=std_logic lab=S4b_p2}
C {lab_pin.sym} 3180 0 0 0 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3220 0 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M34 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l133 sig_type=std_logic lab=S4b}
C {lab_pin.sym} 3220 330 0 0 {name=l134 sig_type=std_logic lab=S4b_n2}
C {lab_pin.sym} 3180 300 0 0 {name=l135 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3220 300 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l137 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3420 330 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 300 0 0 {name=l139 sig_type=std_logic lab=S4b}
C {lab_pin.sym} 3420 300 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=M36 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l141 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3420 -30 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l143 sig_type=std_logic lab=S4b}
C {lab_pin.sym} 3420 0 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=M37 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l145 sig_type=std_logic lab=S5_p1}
C {lab_pin.sym} 3620 -30 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l147 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3620 0 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=M38 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l149 sig_type=std_logic lab=S5_n1}
C {lab_pin.sym} 3620 330 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 300 0 0 {name=l151 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3620 300 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M39 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 30 0 0 {name=l153 sig_type=std_logic lab=S5}
C {lab_pin.sym} 3820 -30 0 0 {name=l154 sig_type=std_logic lab=S5_p1}
C {lab_pin.sym} 3780 0 0 0 {name=l155 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3820 0 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=M40 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 0 {name=l157 sig_type=std_logic lab=S5}
C {lab_pin.sym} 3820 330 0 0 {name=l158 sig_type=std_logic lab=S5_n1}
C {lab_pin.sym} 3780 300 0 0 {name=l159 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3820 300 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=M41 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 0 {name=l161 sig_type=std_logic lab=Q_p1}
C {lab_pin.sym} 4020 -30 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l163 sig_type=std_logic lab=S5}
C {lab_pin.sym} 4020 0 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M42 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 0 {name=l165 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4220 -30 0 0 {name=l166 sig_type=std_logic lab=Q_p1}
C {lab_pin.sym} 4180 0 0 0 {name=l167 sig_type=std_logic lab=S4b}
C {lab_pin.sym} 4220 0 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=M43 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 30 0 0 {name=l169 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4420 -30 0 0 {name=l170 sig_type=std_logic lab=Q_p1}
C {lab_pin.sym} 4380 0 0 0 {name=l171 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 4420 0 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=M44 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l173 sig_type=std_logic lab=Q_n1}
C {lab_pin.sym} 4020 330 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 300 0 0 {name=l175 sig_type=std_logic lab=S5}
C {lab_pin.sym} 4020 300 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=M45 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=l177 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4220 330 0 0 {name=l178 sig_type=std_logic lab=Q_n1}
C {lab_pin.sym} 4180 300 0 0 {name=l179 sig_type=std_logic lab=S4b}
C {lab_pin.sym} 4220 300 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=M46 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l181 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4420 330 0 0 {name=l182 sig_type=std_logic lab=Q_n1}
C {lab_pin.sym} 4380 300 0 0 {name=l183 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 4420 300 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ntap1.sym} 4900 0 0 0 {name=TVDD model=ntap1 spiceprefix=X w=15.36e-6 l=0.30e-6}
C {lab_pin.sym} 4900 -30 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4900 30 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ntap1.sym} 5100 0 0 0 {name=RP model=ntap1 spiceprefix=X w=36.0e-6 l=0.30e-6}
C {lab_pin.sym} 5100 -30 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5100 30 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ptap1.sym} 4900 300 0 0 {name=TVSS model=ptap1 spiceprefix=X w=15.36e-6 l=0.30e-6}
C {lab_pin.sym} 4900 270 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4900 330 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 5100 300 0 0 {name=RN model=ptap1 spiceprefix=X w=30.0e-6 l=0.30e-6}
C {lab_pin.sym} 5100 270 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5100 330 0 0 {name=l192 sig_type=std_logic lab=VSS}
