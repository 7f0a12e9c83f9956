v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -320 0 0 {name=p3 lab=rinp}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=rinn}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=sump}
C {iopin.sym} -900 -200 0 0 {name=p6 lab=sumn}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=lo_i}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=lo_q}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=tshort}
C {ipin.sym} -900 -40 0 0 {name=p10 lab=tinj}
C {ipin.sym} -900 0 0 0 {name=p11 lab=tq}
C {iopin.sym} -900 40 0 0 {name=p12 lab=vcm}
C {iopin.sym} -900 80 0 0 {name=p13 lab=ib_injp}
C {iopin.sym} -900 120 0 0 {name=p14 lab=ib_injn}
T {series switches at the summing nodes, where nothing swings: 20u nmos, Ron 69 ohm at typ, trimmed out of Rin in ifgain} -500 -560 0 0 0.2 0.2 {}
T {nmos only, a pmos half would be off at 0.35 V} -500 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -440 0 0 {name=MSWP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -470 0 1 {name=l1 lab=rinp}
C {lab_pin.sym} -520 -440 0 0 {name=l2 lab=son}
C {lab_pin.sym} -480 -410 0 1 {name=l3 lab=sump}
C {lab_pin.sym} -480 -440 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -440 0 0 {name=MSWN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -470 0 1 {name=l5 lab=rinn}
C {lab_pin.sym} -320 -440 0 0 {name=l6 lab=son}
C {lab_pin.sym} -280 -410 0 1 {name=l7 lab=sumn}
C {lab_pin.sym} -280 -440 0 1 {name=l8 lab=vss}
T {commutator at the summing nodes: the same 20u as the series switches, so the test path has their Ron} -100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -440 0 0 {name=MCPP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l9 lab=trp}
C {lab_pin.sym} -120 -440 0 0 {name=l10 lab=st}
C {lab_pin.sym} -80 -410 0 1 {name=l11 lab=sump}
C {lab_pin.sym} -80 -440 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=MCNN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l13 lab=trn}
C {lab_pin.sym} 80 -440 0 0 {name=l14 lab=st}
C {lab_pin.sym} 120 -410 0 1 {name=l15 lab=sumn}
C {lab_pin.sym} 120 -440 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -440 0 0 {name=MCPN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l17 lab=trp}
C {lab_pin.sym} 280 -440 0 0 {name=l18 lab=cr}
C {lab_pin.sym} 320 -410 0 1 {name=l19 lab=sumn}
C {lab_pin.sym} 320 -440 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -440 0 0 {name=MCNP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l21 lab=trn}
C {lab_pin.sym} 480 -440 0 0 {name=l22 lab=cr}
C {lab_pin.sym} 520 -410 0 1 {name=l23 lab=sump}
C {lab_pin.sym} 520 -440 0 1 {name=l24 lab=vss}
T {st closes trp to sump and trn to sumn, cr crosses them} -100 -340 0 0 0.2 0.2 {}
T {reference: 10 uA copies of iref through 1k rppd either side of vcm, tp - tn = 20 mV} 700 -560 0 0 0.2 0.2 {}
T {the 1k matches the 1k source of normal operation, so the chain gain is the same in test} 700 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -440 0 0 {name=RAP w=4e-6 l=15.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -470 0 1 {name=l25 lab=tp}
C {lab_pin.sym} 700 -410 0 1 {name=l26 lab=vcm}
T {1k, 4u wide for matching} 640 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -440 0 0 {name=RAN w=4e-6 l=15.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -470 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 900 -410 0 1 {name=l28 lab=tn}
T {1k, 4u wide for matching} 840 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -440 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l29 lab=ib_injp}
C {lab_pin.sym} 1080 -440 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1120 -410 0 1 {name=l31 lab=tp}
C {lab_pin.sym} 1120 -440 0 1 {name=l32 lab=vss}
T {current switch, no signal on it} 1040 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l33 lab=tn}
C {lab_pin.sym} 1280 -440 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1320 -410 0 1 {name=l35 lab=ib_injn}
C {lab_pin.sym} 1320 -440 0 1 {name=l36 lab=vss}
T {static decode of tshort, tinj, tq, minimum inverters} -500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -120 0 0 {name=MTQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -520 -120 0 0 {name=l38 lab=tq}
C {lab_pin.sym} -480 -90 0 1 {name=l39 lab=tqb}
C {lab_pin.sym} -480 -120 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MTQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l41 lab=tqb}
C {lab_pin.sym} -520 0 0 0 {name=l42 lab=tq}
C {lab_pin.sym} -480 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -480 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -120 0 0 {name=MTIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -150 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -320 -120 0 0 {name=l46 lab=tinj}
C {lab_pin.sym} -280 -90 0 1 {name=l47 lab=tinjb}
C {lab_pin.sym} -280 -120 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MTIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l49 lab=tinjb}
C {lab_pin.sym} -320 0 0 0 {name=l50 lab=tinj}
C {lab_pin.sym} -280 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -150 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -120 -120 0 0 {name=l54 lab=tinjb}
C {lab_pin.sym} -80 -90 0 1 {name=l55 lab=en}
C {lab_pin.sym} -80 -120 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l57 lab=en}
C {lab_pin.sym} -120 0 0 0 {name=l58 lab=tinjb}
C {lab_pin.sym} -80 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l60 lab=vss}
T {son = nor(tshort, tinj), series pmos 2u} 100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 80 -120 0 0 {name=l62 lab=tshort}
C {lab_pin.sym} 120 -90 0 1 {name=l63 lab=o1}
C {lab_pin.sym} 120 -120 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 80 0 0 0 {name=l66 lab=tinj}
C {lab_pin.sym} 120 30 0 1 {name=l67 lab=son}
C {lab_pin.sym} 120 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l69 lab=son}
C {lab_pin.sym} 280 -120 0 0 {name=l70 lab=tshort}
C {lab_pin.sym} 320 -90 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l73 lab=son}
C {lab_pin.sym} 280 0 0 0 {name=l74 lab=tinj}
C {lab_pin.sym} 320 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l76 lab=vss}
T {inj = nor(tinjb, tshort), high only while injecting} 500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MJ1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 480 -120 0 0 {name=l78 lab=tinjb}
C {lab_pin.sym} 520 -90 0 1 {name=l79 lab=j1}
C {lab_pin.sym} 520 -120 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MJ2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l81 lab=j1}
C {lab_pin.sym} 480 0 0 0 {name=l82 lab=tshort}
C {lab_pin.sym} 520 30 0 1 {name=l83 lab=inj}
C {lab_pin.sym} 520 0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MJ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l85 lab=inj}
C {lab_pin.sym} 680 -120 0 0 {name=l86 lab=tinjb}
C {lab_pin.sym} 720 -90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 720 -120 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MJ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l89 lab=inj}
C {lab_pin.sym} 680 0 0 0 {name=l90 lab=tshort}
C {lab_pin.sym} 720 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l92 lab=vss}
T {gi = nor(tq, tinjb), gq = nor(tqb, tinjb)} 900 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MGI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 880 -120 0 0 {name=l94 lab=tq}
C {lab_pin.sym} 920 -90 0 1 {name=l95 lab=gi1}
C {lab_pin.sym} 920 -120 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MGI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l97 lab=gi1}
C {lab_pin.sym} 880 0 0 0 {name=l98 lab=tinjb}
C {lab_pin.sym} 920 30 0 1 {name=l99 lab=gi}
C {lab_pin.sym} 920 0 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=MGI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l101 lab=gi}
C {lab_pin.sym} 1080 -120 0 0 {name=l102 lab=tq}
C {lab_pin.sym} 1120 -90 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1120 -120 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MGI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l105 lab=gi}
C {lab_pin.sym} 1080 0 0 0 {name=l106 lab=tinjb}
C {lab_pin.sym} 1120 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=MGQ1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1280 -120 0 0 {name=l110 lab=tqb}
C {lab_pin.sym} 1320 -90 0 1 {name=l111 lab=gq1}
C {lab_pin.sym} 1320 -120 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MGQ2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l113 lab=gq1}
C {lab_pin.sym} 1280 0 0 0 {name=l114 lab=tinjb}
C {lab_pin.sym} 1320 30 0 1 {name=l115 lab=gq}
C {lab_pin.sym} 1320 0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -120 0 0 {name=MGQ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 1 {name=l117 lab=gq}
C {lab_pin.sym} 1480 -120 0 0 {name=l118 lab=tqb}
C {lab_pin.sym} 1520 -90 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MGQ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l121 lab=gq}
C {lab_pin.sym} 1480 0 0 0 {name=l122 lab=tinjb}
C {lab_pin.sym} 1520 30 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l124 lab=vss}
T {selb = not(lo_i gi + lo_q gq): the pins see one small gate each} -500 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 240 0 0 {name=MA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 210 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -520 240 0 0 {name=l126 lab=lo_i}
C {lab_pin.sym} -480 270 0 1 {name=l127 lab=a1}
C {lab_pin.sym} -480 240 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 240 0 0 {name=MA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -320 240 0 0 {name=l130 lab=gi}
C {lab_pin.sym} -280 270 0 1 {name=l131 lab=a1}
C {lab_pin.sym} -280 240 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 380 0 0 {name=MA3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 350 0 1 {name=l133 lab=a1}
C {lab_pin.sym} -520 380 0 0 {name=l134 lab=lo_q}
C {lab_pin.sym} -480 410 0 1 {name=l135 lab=selb}
C {lab_pin.sym} -480 380 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 380 0 0 {name=MA4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 350 0 1 {name=l137 lab=a1}
C {lab_pin.sym} -320 380 0 0 {name=l138 lab=gq}
C {lab_pin.sym} -280 410 0 1 {name=l139 lab=selb}
C {lab_pin.sym} -280 380 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 240 0 0 {name=MA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 210 0 1 {name=l141 lab=selb}
C {lab_pin.sym} -120 240 0 0 {name=l142 lab=lo_i}
C {lab_pin.sym} -80 270 0 1 {name=l143 lab=a2}
C {lab_pin.sym} -80 240 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 380 0 0 {name=MA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 350 0 1 {name=l145 lab=a2}
C {lab_pin.sym} -120 380 0 0 {name=l146 lab=gi}
C {lab_pin.sym} -80 410 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -80 380 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MA3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l149 lab=selb}
C {lab_pin.sym} 80 240 0 0 {name=l150 lab=lo_q}
C {lab_pin.sym} 120 270 0 1 {name=l151 lab=a3}
C {lab_pin.sym} 120 240 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=MA4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l153 lab=a3}
C {lab_pin.sym} 80 380 0 0 {name=l154 lab=gq}
C {lab_pin.sym} 120 410 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 120 380 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MSLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l158 lab=selb}
C {lab_pin.sym} 320 270 0 1 {name=l159 lab=sel}
C {lab_pin.sym} 320 240 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MSLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l161 lab=sel}
C {lab_pin.sym} 280 380 0 0 {name=l162 lab=selb}
C {lab_pin.sym} 320 410 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=l164 lab=vss}
T {stb = not(tshort + tinj sel), crb = not(inj selb)} 500 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l166 lab=tshort}
C {lab_pin.sym} 520 270 0 1 {name=l167 lab=b1}
C {lab_pin.sym} 520 240 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 380 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l169 lab=b1}
C {lab_pin.sym} 480 380 0 0 {name=l170 lab=tinj}
C {lab_pin.sym} 520 410 0 1 {name=l171 lab=stb}
C {lab_pin.sym} 520 380 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 380 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l173 lab=b1}
C {lab_pin.sym} 680 380 0 0 {name=l174 lab=sel}
C {lab_pin.sym} 720 410 0 1 {name=l175 lab=stb}
C {lab_pin.sym} 720 380 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l177 lab=stb}
C {lab_pin.sym} 680 240 0 0 {name=l178 lab=tshort}
C {lab_pin.sym} 720 270 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 720 240 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l181 lab=stb}
C {lab_pin.sym} 880 240 0 0 {name=l182 lab=tinj}
C {lab_pin.sym} 920 270 0 1 {name=l183 lab=b2}
C {lab_pin.sym} 920 240 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l185 lab=b2}
C {lab_pin.sym} 880 380 0 0 {name=l186 lab=sel}
C {lab_pin.sym} 920 410 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 920 380 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 240 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1080 240 0 0 {name=l190 lab=inj}
C {lab_pin.sym} 1120 270 0 1 {name=l191 lab=crb}
C {lab_pin.sym} 1120 240 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=MC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1280 240 0 0 {name=l194 lab=selb}
C {lab_pin.sym} 1320 270 0 1 {name=l195 lab=crb}
C {lab_pin.sym} 1320 240 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 350 0 1 {name=l197 lab=crb}
C {lab_pin.sym} 1080 380 0 0 {name=l198 lab=inj}
C {lab_pin.sym} 1120 410 0 1 {name=l199 lab=c1}
C {lab_pin.sym} 1120 380 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=MC2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 350 0 1 {name=l201 lab=c1}
C {lab_pin.sym} 1280 380 0 0 {name=l202 lab=selb}
C {lab_pin.sym} 1320 410 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1320 380 0 1 {name=l204 lab=vss}
T {drivers: each drives the gates of two 20u switches} 500 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MDSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l206 lab=stb}
C {lab_pin.sym} 520 630 0 1 {name=l207 lab=st}
C {lab_pin.sym} 520 600 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=MDSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l209 lab=st}
C {lab_pin.sym} 480 740 0 0 {name=l210 lab=stb}
C {lab_pin.sym} 520 770 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 520 740 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MDCP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 680 600 0 0 {name=l214 lab=crb}
C {lab_pin.sym} 720 630 0 1 {name=l215 lab=cr}
C {lab_pin.sym} 720 600 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 740 0 0 {name=MDCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l217 lab=cr}
C {lab_pin.sym} 680 740 0 0 {name=l218 lab=crb}
C {lab_pin.sym} 720 770 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 720 740 0 1 {name=l220 lab=vss}
T {estimated wire loads: 10 fF on each end of Rin} 1100 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 620 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 590 0 1 {name=l221 lab=rinp}
C {lab_pin.sym} 1100 650 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 620 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 590 0 1 {name=l223 lab=rinn}
C {lab_pin.sym} 1250 650 0 1 {name=l224 lab=vss}
T {test path resistors: the same rppd as Rin in ifgain, so 1k + Rt + Ron matches the source path} 700 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -240 0 0 {name=RTP w=2e-6 l=68.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -270 0 1 {name=l225 lab=tp}
C {lab_pin.sym} 700 -210 0 1 {name=l226 lab=trp}
C {sg13g2_pr/rppd.sym} 900 -240 0 0 {name=RTN w=2e-6 l=68.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -270 0 1 {name=l227 lab=tn}
C {lab_pin.sym} 900 -210 0 1 {name=l228 lab=trn}
T {pull-downs: 0.15u x 100u, 0.21 to 0.27 uA at vdd, so an open pin reads low} -500 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 600 0 0 {name=MPULLS l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 570 0 1 {name=l229 lab=tshort}
C {lab_pin.sym} -520 600 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} -480 630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} -480 600 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MPULLI l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l233 lab=tinj}
C {lab_pin.sym} -320 600 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} -280 630 0 1 {name=l235 lab=vss}
C {lab_pin.sym} -280 600 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MPULLQ l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l237 lab=tq}
C {lab_pin.sym} -120 600 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} -80 630 0 1 {name=l239 lab=vss}
C {lab_pin.sym} -80 600 0 1 {name=l240 lab=vss}
