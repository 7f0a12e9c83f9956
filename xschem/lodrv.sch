v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=lo_i}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=lo_q}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=iq}
C {opin.sym} -700 -200 0 0 {name=p6 lab=lo}
C {opin.sym} -700 -160 0 0 {name=p7 lab=lob}
T {phase select, both paths through the same gates} -400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MIQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=l9 lab=iq}
C {lab_pin.sym} -380 -370 0 1 {name=l10 lab=iqb}
C {lab_pin.sym} -380 -400 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -260 0 0 {name=MIQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -290 0 1 {name=l12 lab=iqb}
C {lab_pin.sym} -420 -260 0 0 {name=l13 lab=iq}
C {lab_pin.sym} -380 -230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -380 -260 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -400 0 0 {name=MSIPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -430 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -170 -400 0 0 {name=l17 lab=lo_i}
C {lab_pin.sym} -130 -370 0 1 {name=l18 lab=sel_i}
C {lab_pin.sym} -130 -400 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 10 -400 0 0 {name=MSIPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 -430 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -10 -400 0 0 {name=l21 lab=iqb}
C {lab_pin.sym} 30 -370 0 1 {name=l22 lab=sel_i}
C {lab_pin.sym} 30 -400 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -260 0 0 {name=MSINA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -290 0 1 {name=l24 lab=sel_i}
C {lab_pin.sym} -170 -260 0 0 {name=l25 lab=lo_i}
C {lab_pin.sym} -130 -230 0 1 {name=l26 lab=si_mid}
C {lab_pin.sym} -130 -260 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -120 0 0 {name=MSINB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -150 0 1 {name=l28 lab=si_mid}
C {lab_pin.sym} -170 -120 0 0 {name=l29 lab=iqb}
C {lab_pin.sym} -130 -90 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -130 -120 0 1 {name=l31 lab=vss}
T {lo_i and lo_q on the same pin A} -210 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MSQPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l33 lab=lo_q}
C {lab_pin.sym} 270 -370 0 1 {name=l34 lab=sel_q}
C {lab_pin.sym} 270 -400 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -400 0 0 {name=MSQPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -430 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 390 -400 0 0 {name=l37 lab=iq}
C {lab_pin.sym} 430 -370 0 1 {name=l38 lab=sel_q}
C {lab_pin.sym} 430 -400 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -260 0 0 {name=MSQNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -290 0 1 {name=l40 lab=sel_q}
C {lab_pin.sym} 230 -260 0 0 {name=l41 lab=lo_q}
C {lab_pin.sym} 270 -230 0 1 {name=l42 lab=sq_mid}
C {lab_pin.sym} 270 -260 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -120 0 0 {name=MSQNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -150 0 1 {name=l44 lab=sq_mid}
C {lab_pin.sym} 230 -120 0 0 {name=l45 lab=iq}
C {lab_pin.sym} 270 -90 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 270 -120 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=MSOPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -430 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 630 -400 0 0 {name=l49 lab=sel_i}
C {lab_pin.sym} 670 -370 0 1 {name=l50 lab=sel}
C {lab_pin.sym} 670 -400 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 -400 0 0 {name=MSOPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 -430 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 790 -400 0 0 {name=l53 lab=sel_q}
C {lab_pin.sym} 830 -370 0 1 {name=l54 lab=sel}
C {lab_pin.sym} 830 -400 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -260 0 0 {name=MSONA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -290 0 1 {name=l56 lab=sel}
C {lab_pin.sym} 630 -260 0 0 {name=l57 lab=sel_i}
C {lab_pin.sym} 670 -230 0 1 {name=l58 lab=so_mid}
C {lab_pin.sym} 670 -260 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -120 0 0 {name=MSONB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -150 0 1 {name=l60 lab=so_mid}
C {lab_pin.sym} 630 -120 0 0 {name=l61 lab=sel_q}
C {lab_pin.sym} 670 -90 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 670 -120 0 1 {name=l63 lab=vss}
T {pin skew 8 ps at typ} 590 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -400 0 0 {name=MSBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1030 -400 0 0 {name=l65 lab=sel}
C {lab_pin.sym} 1070 -370 0 1 {name=l66 lab=selb}
C {lab_pin.sym} 1070 -400 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -260 0 0 {name=MSBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -290 0 1 {name=l68 lab=selb}
C {lab_pin.sym} 1030 -260 0 0 {name=l69 lab=sel}
C {lab_pin.sym} 1070 -230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1070 -260 0 1 {name=l71 lab=vss}
T {break-before-make} -400 30 0 0 0.2 0.2 {}
T {Each NOR takes the other side's final output, so the gap also covers the driver delay.} -400 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 150 0 0 {name=MNAPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -420 150 0 0 {name=l73 lab=selb}
C {lab_pin.sym} -380 180 0 1 {name=l74 lab=na_mid}
C {lab_pin.sym} -380 150 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 290 0 0 {name=MNAPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 260 0 1 {name=l76 lab=na_mid}
C {lab_pin.sym} -420 290 0 0 {name=l77 lab=lob}
C {lab_pin.sym} -380 320 0 1 {name=l78 lab=lo_pre}
C {lab_pin.sym} -380 290 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 430 0 0 {name=MNANA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 400 0 1 {name=l80 lab=lo_pre}
C {lab_pin.sym} -420 430 0 0 {name=l81 lab=selb}
C {lab_pin.sym} -380 460 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -380 430 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 430 0 0 {name=MNANB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 400 0 1 {name=l84 lab=lo_pre}
C {lab_pin.sym} -260 430 0 0 {name=l85 lab=lob}
C {lab_pin.sym} -220 460 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -220 430 0 1 {name=l87 lab=vss}
T {series pmos 2u} -300 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MNBPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l89 lab=sel}
C {lab_pin.sym} 20 180 0 1 {name=l90 lab=nb_mid}
C {lab_pin.sym} 20 150 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 290 0 0 {name=MNBPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l92 lab=nb_mid}
C {lab_pin.sym} -20 290 0 0 {name=l93 lab=lo}
C {lab_pin.sym} 20 320 0 1 {name=l94 lab=lob_pre}
C {lab_pin.sym} 20 290 0 1 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MNBNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l96 lab=lob_pre}
C {lab_pin.sym} -20 430 0 0 {name=l97 lab=sel}
C {lab_pin.sym} 20 460 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 430 0 0 {name=MNBNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 1 {name=l100 lab=lob_pre}
C {lab_pin.sym} 140 430 0 0 {name=l101 lab=lo}
C {lab_pin.sym} 180 460 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 180 430 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MDA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 380 150 0 0 {name=l105 lab=lo_pre}
C {lab_pin.sym} 420 180 0 1 {name=l106 lab=lo_mid}
C {lab_pin.sym} 420 150 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 290 0 0 {name=MDA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 260 0 1 {name=l108 lab=lo_mid}
C {lab_pin.sym} 380 290 0 0 {name=l109 lab=lo_pre}
C {lab_pin.sym} 420 320 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 420 290 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MDA2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l113 lab=lo_mid}
C {lab_pin.sym} 620 180 0 1 {name=l114 lab=lo}
C {lab_pin.sym} 620 150 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 290 0 0 {name=MDA2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 260 0 1 {name=l116 lab=lo}
C {lab_pin.sym} 580 290 0 0 {name=l117 lab=lo_mid}
C {lab_pin.sym} 620 320 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 620 290 0 1 {name=l119 lab=vss}
T {drives four switch gates} 540 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 150 0 0 {name=MDB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 120 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 830 150 0 0 {name=l121 lab=lob_pre}
C {lab_pin.sym} 870 180 0 1 {name=l122 lab=lob_mid}
C {lab_pin.sym} 870 150 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 290 0 0 {name=MDB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 260 0 1 {name=l124 lab=lob_mid}
C {lab_pin.sym} 830 290 0 0 {name=l125 lab=lob_pre}
C {lab_pin.sym} 870 320 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 870 290 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 150 0 0 {name=MDB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 120 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1030 150 0 0 {name=l129 lab=lob_mid}
C {lab_pin.sym} 1070 180 0 1 {name=l130 lab=lob}
C {lab_pin.sym} 1070 150 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 290 0 0 {name=MDB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 260 0 1 {name=l132 lab=lob}
C {lab_pin.sym} 1030 290 0 0 {name=l133 lab=lob_mid}
C {lab_pin.sym} 1070 320 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1070 290 0 1 {name=l135 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 150 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 120 0 1 {name=l136 lab=lo}
C {lab_pin.sym} 1300 180 0 1 {name=l137 lab=vss}
T {route to the quad} 1240 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 150 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1450 120 0 1 {name=l138 lab=lob}
C {lab_pin.sym} 1450 180 0 1 {name=l139 lab=vss}
T {pull-downs: 0.15u x 100u, 0.21 to 0.27 uA at vdd, so an open pin reads low} -700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -80 0 0 {name=MPULLIQ l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -110 0 1 {name=l140 lab=iq}
C {lab_pin.sym} -720 -80 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -680 -50 0 1 {name=l142 lab=vss}
C {lab_pin.sym} -680 -80 0 1 {name=l143 lab=vss}
