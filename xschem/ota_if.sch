v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -280 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -250 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=ib}
T {bias and tails} -40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MB l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -280 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
T {bias diode, 10 uA from ib, W/L 32 for a low tail vdsat} 50 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MT l=0.5u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=vdd}
T {input tail, 50 uA, single device for headroom} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MCT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l9 lab=ctail}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=vdd}
T {cmfb tail, 1.25 uA: low gm, so 0.1 pF of Miller sets a 10 MHz crossover} 50 130 0 0 0.2 0.2 {}
T {input pair} 460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -220 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 480 -250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 520 -280 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 -250 0 1 {name=l16 lab=tail}
T {pair: weak inversion at 25 uA, short L for Cin below 0.4 pF} 550 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -20 0 1 {name=l17 lab=an}
C {lab_pin.sym} 480 -50 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 520 -80 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 520 -50 0 1 {name=l20 lab=tail}
T {first-stage loads} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M3 l=1.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 480 150 0 0 {name=l22 lab=cmx}
C {lab_pin.sym} 520 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
T {load: 25 uA, sets the first-stage common mode} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=M4 l=1.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l25 lab=an}
C {lab_pin.sym} 480 350 0 0 {name=l26 lab=cmx}
C {lab_pin.sym} 520 380 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M3X l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=an}
C {lab_pin.sym} 820 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=vss}
T {cross-coupled: cancels about half the first-stage conductance for 50 dB into 10k} 850 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M4X l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l33 lab=an}
C {lab_pin.sym} 780 450 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 820 480 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rhigh.sym} 500 550 0 0 {name=R3 w=0.5e-6 l=147e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 520 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 500 580 0 1 {name=l38 lab=cmx}
T {about 435k, senses the first-stage common mode} 530 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 700 0 0 {name=R4 w=0.5e-6 l=147e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 1 {name=l39 lab=an}
C {lab_pin.sym} 500 730 0 1 {name=l40 lab=cmx}
C {sg13g2_pr/cap_cmim.sym} 800 650 0 0 {name=CFP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 620 0 1 {name=l41 lab=ap}
C {lab_pin.sym} 800 680 0 1 {name=l42 lab=cmx}
T {bypass: damps the first-stage common-mode loop} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CFN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l43 lab=an}
C {lab_pin.sym} 800 830 0 1 {name=l44 lab=cmx}
T {second stage} 1060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M7 l=0.5u w=248u ng=62 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 1080 -250 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 1120 -280 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 -250 0 1 {name=l48 lab=vdd}
T {second-stage source, 160 uA} 1150 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -50 0 0 {name=M8 l=0.5u w=248u ng=62 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -20 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1080 -50 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1120 -80 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 -50 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M5 l=1.5u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1080 150 0 0 {name=l54 lab=ap}
C {lab_pin.sym} 1120 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l56 lab=vss}
T {5x load, 125 uA for gain into 10k} 1150 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=M6 l=1.5u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1080 350 0 0 {name=l58 lab=an}
C {lab_pin.sym} 1120 380 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 350 0 1 {name=l60 lab=vss}
T {miller compensation} 1060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 550 0 0 {name=RZP w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 520 0 1 {name=l61 lab=ap}
C {lab_pin.sym} 1100 580 0 1 {name=l62 lab=zp}
T {nulling resistor, about 1/gm5} 1130 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 650 0 0 {name=CCP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 620 0 1 {name=l63 lab=zp}
C {lab_pin.sym} 1100 680 0 1 {name=l64 lab=outp}
T {Miller cap, 0.2 pF} 1130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 550 0 0 {name=RZN w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 520 0 1 {name=l65 lab=an}
C {lab_pin.sym} 1400 580 0 1 {name=l66 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1400 650 0 0 {name=CCN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 620 0 1 {name=l67 lab=zn}
C {lab_pin.sym} 1400 680 0 1 {name=l68 lab=outn}
T {common-mode feedback} 1760 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -250 0 0 {name=RSP w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -280 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 1800 -220 0 1 {name=l70 lab=cms}
T {sense resistors, about 325k} 1830 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -100 0 0 {name=RSN w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 1800 -70 0 1 {name=l72 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2100 -250 0 0 {name=CSP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -280 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 2100 -220 0 1 {name=l74 lab=cms}
T {sense bypass: lifts the cmfb pole} 2130 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CSN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 2100 -70 0 1 {name=l76 lab=cms}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 50 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 80 0 1 {name=l77 lab=cmd}
C {lab_pin.sym} 1780 50 0 0 {name=l78 lab=cms}
C {lab_pin.sym} 1820 20 0 1 {name=l79 lab=ctail}
C {lab_pin.sym} 1820 50 0 1 {name=l80 lab=ctail}
T {cmfb pair: equal halves, weak inversion} 1850 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 280 0 1 {name=l81 lab=cmn}
C {lab_pin.sym} 1780 250 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 1820 220 0 1 {name=l83 lab=ctail}
C {lab_pin.sym} 1820 250 0 1 {name=l84 lab=ctail}
T {vcm side: the whole tail into cmn when the outputs are high} 1850 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l85 lab=cmd}
C {lab_pin.sym} 1780 450 0 0 {name=l86 lab=cmd}
C {lab_pin.sym} 1820 480 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 450 0 1 {name=l88 lab=vss}
T {mirror load, L = 1u for a gain near 100 at cmn} 1850 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l89 lab=cmn}
C {lab_pin.sym} 1780 650 0 0 {name=l90 lab=cmd}
C {lab_pin.sym} 1820 680 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=l92 lab=vss}
T {mirror output: cmn is high impedance, cmfb dc loop gain 77 to 185} 1850 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=M9 l=0.5u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 1780 850 0 0 {name=l94 lab=cmn}
C {lab_pin.sym} 1820 880 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 850 0 1 {name=l96 lab=vss}
T {cmfb sink: 38 to 51 uA, up to 200 uA to pull the outputs down at start-up} 1850 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1050 0 0 {name=M10 l=0.5u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1020 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 1780 1050 0 0 {name=l98 lab=cmn}
C {lab_pin.sym} 1820 1080 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 1050 0 1 {name=l100 lab=vss}
T {estimated wire loads} 2360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 70 0 1 {name=l105 lab=ap}
C {lab_pin.sym} 2400 130 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 70 0 1 {name=l107 lab=an}
C {lab_pin.sym} 2550 130 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 70 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 2700 130 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 250 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 220 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 2400 280 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 250 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 220 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 2550 280 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 250 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 220 0 1 {name=l115 lab=cms}
C {lab_pin.sym} 2700 280 0 1 {name=l116 lab=vss}
T {cmfb Miller caps, 0.1 pF each from cmn to the outputs: dominant pole of the cm loop} 2360 400 0 0 0.2 0.2 {}
T {the differential currents cancel at cmn} 2360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=CMP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 1 {name=l117 lab=cmn}
C {lab_pin.sym} 2400 530 0 1 {name=l118 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 2550 500 0 0 {name=CMN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2550 470 0 1 {name=l119 lab=cmn}
C {lab_pin.sym} 2550 530 0 1 {name=l120 lab=outn}
