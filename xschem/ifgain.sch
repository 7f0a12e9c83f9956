v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 -540 0 0 {name=p16 lab=rinp}
C {iopin.sym} -300 -510 0 0 {name=p17 lab=rinn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=ifp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ifn}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=sump}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=sumn}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=tap1}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=tap2}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=tap4}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=tap8}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=shunt1}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=shunt2}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=shunt4}
T {input resistors: Rin = 9k less 69 ohm for the test cell's switch at the summing node, source 1k completes Ru} -160 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -520 0 0 {name=RINP w=2e-6 l=68.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -550 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -100 -490 0 1 {name=l2 lab=rinp}
C {sg13g2_pr/rppd.sym} 0 -520 0 0 {name=RINN w=2e-6 l=68.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -550 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 0 -490 0 1 {name=l4 lab=rinn}
T {ladder units: Ru = 10k, 3u x 115.6u (347 um2) for 0.03 dB ratio at 3 sigma} -160 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -320 0 0 {name=RLP1 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -350 0 1 {name=l5 lab=ifp}
C {lab_pin.sym} -100 -290 0 1 {name=l6 lab=lp1}
C {sg13g2_pr/rppd.sym} 0 -230 0 0 {name=RLP2 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -260 0 1 {name=l7 lab=lp1}
C {lab_pin.sym} 0 -200 0 1 {name=l8 lab=lp2}
C {sg13g2_pr/rppd.sym} -100 -140 0 0 {name=RLP3 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -170 0 1 {name=l9 lab=lp2}
C {lab_pin.sym} -100 -110 0 1 {name=l10 lab=lp3}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=RLP4 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 1 {name=l11 lab=lp3}
C {lab_pin.sym} 0 -20 0 1 {name=l12 lab=lp4}
C {sg13g2_pr/rppd.sym} -100 40 0 0 {name=RLP5 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 10 0 1 {name=l13 lab=lp4}
C {lab_pin.sym} -100 70 0 1 {name=l14 lab=lp5}
C {sg13g2_pr/rppd.sym} 0 130 0 0 {name=RLP6 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 100 0 1 {name=l15 lab=lp5}
C {lab_pin.sym} 0 160 0 1 {name=l16 lab=lp6}
C {sg13g2_pr/rppd.sym} -100 220 0 0 {name=RLP7 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 190 0 1 {name=l17 lab=lp6}
C {lab_pin.sym} -100 250 0 1 {name=l18 lab=lp7}
C {sg13g2_pr/rppd.sym} 0 310 0 0 {name=RLP8 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 280 0 1 {name=l19 lab=lp7}
C {lab_pin.sym} 0 340 0 1 {name=l20 lab=lp8}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -320 0 0 {name=MTP1 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -350 0 1 {name=l21 lab=lp1}
C {lab_pin.sym} 120 -320 0 0 {name=l22 lab=tap1}
C {lab_pin.sym} 160 -290 0 1 {name=l23 lab=sump}
C {lab_pin.sym} 160 -320 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 -320 0 0 {name=CTP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 -350 0 1 {name=l25 lab=lp1}
C {lab_pin.sym} 260 -290 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -210 0 0 {name=MTP2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -240 0 1 {name=l27 lab=lp2}
C {lab_pin.sym} 120 -210 0 0 {name=l28 lab=tap2}
C {lab_pin.sym} 160 -180 0 1 {name=l29 lab=sump}
C {lab_pin.sym} 160 -210 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 -210 0 0 {name=CTP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 -240 0 1 {name=l31 lab=lp2}
C {lab_pin.sym} 260 -180 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=MTP4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -130 0 1 {name=l33 lab=lp4}
C {lab_pin.sym} 120 -100 0 0 {name=l34 lab=tap4}
C {lab_pin.sym} 160 -70 0 1 {name=l35 lab=sump}
C {lab_pin.sym} 160 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 -100 0 0 {name=CTP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l37 lab=lp4}
C {lab_pin.sym} 260 -70 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 10 0 0 {name=MTP8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -20 0 1 {name=l39 lab=lp8}
C {lab_pin.sym} 120 10 0 0 {name=l40 lab=tap8}
C {lab_pin.sym} 160 40 0 1 {name=l41 lab=sump}
C {lab_pin.sym} 160 10 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 10 0 0 {name=CTP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 -20 0 1 {name=l43 lab=lp8}
C {lab_pin.sym} 260 40 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -320 0 0 {name=RLN1 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -350 0 1 {name=l45 lab=ifn}
C {lab_pin.sym} 300 -290 0 1 {name=l46 lab=ln1}
C {sg13g2_pr/rppd.sym} 400 -230 0 0 {name=RLN2 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -260 0 1 {name=l47 lab=ln1}
C {lab_pin.sym} 400 -200 0 1 {name=l48 lab=ln2}
C {sg13g2_pr/rppd.sym} 300 -140 0 0 {name=RLN3 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -170 0 1 {name=l49 lab=ln2}
C {lab_pin.sym} 300 -110 0 1 {name=l50 lab=ln3}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=RLN4 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -80 0 1 {name=l51 lab=ln3}
C {lab_pin.sym} 400 -20 0 1 {name=l52 lab=ln4}
C {sg13g2_pr/rppd.sym} 300 40 0 0 {name=RLN5 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 10 0 1 {name=l53 lab=ln4}
C {lab_pin.sym} 300 70 0 1 {name=l54 lab=ln5}
C {sg13g2_pr/rppd.sym} 400 130 0 0 {name=RLN6 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 100 0 1 {name=l55 lab=ln5}
C {lab_pin.sym} 400 160 0 1 {name=l56 lab=ln6}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=RLN7 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 190 0 1 {name=l57 lab=ln6}
C {lab_pin.sym} 300 250 0 1 {name=l58 lab=ln7}
C {sg13g2_pr/rppd.sym} 400 310 0 0 {name=RLN8 w=3e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 280 0 1 {name=l59 lab=ln7}
C {lab_pin.sym} 400 340 0 1 {name=l60 lab=ln8}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -320 0 0 {name=MTN1 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -350 0 1 {name=l61 lab=ln1}
C {lab_pin.sym} 520 -320 0 0 {name=l62 lab=tap1}
C {lab_pin.sym} 560 -290 0 1 {name=l63 lab=sumn}
C {lab_pin.sym} 560 -320 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -320 0 0 {name=CTN1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 -350 0 1 {name=l65 lab=ln1}
C {lab_pin.sym} 680 -290 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -210 0 0 {name=MTN2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -240 0 1 {name=l67 lab=ln2}
C {lab_pin.sym} 520 -210 0 0 {name=l68 lab=tap2}
C {lab_pin.sym} 560 -180 0 1 {name=l69 lab=sumn}
C {lab_pin.sym} 560 -210 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -210 0 0 {name=CTN2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 -240 0 1 {name=l71 lab=ln2}
C {lab_pin.sym} 680 -180 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -100 0 0 {name=MTN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -130 0 1 {name=l73 lab=ln4}
C {lab_pin.sym} 520 -100 0 0 {name=l74 lab=tap4}
C {lab_pin.sym} 560 -70 0 1 {name=l75 lab=sumn}
C {lab_pin.sym} 560 -100 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -100 0 0 {name=CTN4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 -130 0 1 {name=l77 lab=ln4}
C {lab_pin.sym} 680 -70 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 10 0 0 {name=MTN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -20 0 1 {name=l79 lab=ln8}
C {lab_pin.sym} 520 10 0 0 {name=l80 lab=tap8}
C {lab_pin.sym} 560 40 0 1 {name=l81 lab=sumn}
C {lab_pin.sym} 560 10 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 10 0 0 {name=CTN8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 -20 0 1 {name=l83 lab=ln8}
C {lab_pin.sym} 680 40 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 500 0 0 {name=CFP model=cap_cmim w=6.7e-6 l=6.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 470 0 1 {name=l85 lab=lp8}
C {lab_pin.sym} 40 530 0 1 {name=l86 lab=ifp}
C {sg13g2_pr/cap_cmim.sym} 440 500 0 0 {name=CFN model=cap_cmim w=6.7e-6 l=6.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=l87 lab=ln8}
C {lab_pin.sym} 440 530 0 1 {name=l88 lab=ifn}
T {ladder lead trim: 67 fF across the 18 dB ladder, bottom plate on the output} -160 580 0 0 0.2 0.2 {}
T {tap gates: 8, 4, 2, 1 fingers of 3u, Ron 0.7% of the feedback at every tap} 140 -420 0 0 0.2 0.2 {}
T {nmos only, a pmos half would be off at 0.35 V} 140 -400 0 0 0.2 0.2 {}
T {estimated wire loads: 10 fF a tap, 20 fF a summing node} 860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -520 0 0 {name=CSP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -550 0 1 {name=l89 lab=sump}
C {lab_pin.sym} 900 -490 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -520 0 0 {name=CSN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -550 0 1 {name=l91 lab=sumn}
C {lab_pin.sym} 1000 -490 0 1 {name=l92 lab=vss}
T {shunts: 2.86k, 6.67k, 20k differential with the switch, noise gain 9} 800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -320 0 0 {name=RS1P w=1e-6 l=4.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -350 0 1 {name=l93 lab=sump}
C {lab_pin.sym} 800 -290 0 1 {name=l94 lab=s1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -230 0 0 {name=MS1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -260 0 1 {name=l95 lab=s1p}
C {lab_pin.sym} 760 -230 0 0 {name=l96 lab=shunt1}
C {lab_pin.sym} 800 -200 0 1 {name=l97 lab=s1n}
C {lab_pin.sym} 800 -230 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -140 0 0 {name=RS1N w=1e-6 l=4.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -170 0 1 {name=l99 lab=s1n}
C {lab_pin.sym} 800 -110 0 1 {name=l100 lab=sumn}
C {sg13g2_pr/rppd.sym} 1000 -320 0 0 {name=RS2P w=1e-6 l=12.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -350 0 1 {name=l101 lab=sump}
C {lab_pin.sym} 1000 -290 0 1 {name=l102 lab=s2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -230 0 0 {name=MS2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -260 0 1 {name=l103 lab=s2p}
C {lab_pin.sym} 960 -230 0 0 {name=l104 lab=shunt2}
C {lab_pin.sym} 1000 -200 0 1 {name=l105 lab=s2n}
C {lab_pin.sym} 1000 -230 0 1 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -140 0 0 {name=RS2N w=1e-6 l=12.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -170 0 1 {name=l107 lab=s2n}
C {lab_pin.sym} 1000 -110 0 1 {name=l108 lab=sumn}
C {sg13g2_pr/rppd.sym} 1200 -320 0 0 {name=RS4P w=1e-6 l=37.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -350 0 1 {name=l109 lab=sump}
C {lab_pin.sym} 1200 -290 0 1 {name=l110 lab=s4p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -230 0 0 {name=MS4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -260 0 1 {name=l111 lab=s4p}
C {lab_pin.sym} 1160 -230 0 0 {name=l112 lab=shunt4}
C {lab_pin.sym} 1200 -200 0 1 {name=l113 lab=s4n}
C {lab_pin.sym} 1200 -230 0 1 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -140 0 0 {name=RS4N w=1e-6 l=37.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -170 0 1 {name=l115 lab=s4n}
C {lab_pin.sym} 1200 -110 0 1 {name=l116 lab=sumn}
