v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=ifp}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=ifn}
C {opin.sym} -500 -140 0 0 {name=p5 lab=mxp}
C {opin.sym} -500 -100 0 0 {name=p6 lab=mxn}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=lo}
C {ipin.sym} -500 -20 0 0 {name=p8 lab=lob}
T {straight pair closes on lo, crossed pair on lob} -200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l9 lab=ifp}
C {lab_pin.sym} -220 -200 0 0 {name=l10 lab=lo}
C {lab_pin.sym} -180 -170 0 1 {name=l11 lab=mxp}
C {lab_pin.sym} -180 -200 0 1 {name=l12 lab=vss}
T {long L for the lower vth at slow and cold} -260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -40 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=l13 lab=mxp}
C {lab_pin.sym} -220 -40 0 0 {name=l14 lab=lob}
C {lab_pin.sym} -180 -10 0 1 {name=l15 lab=ifp}
C {lab_pin.sym} -180 -40 0 1 {name=l16 lab=vdd}
T {off near vcm, balances feedthrough} -260 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l17 lab=ifn}
C {lab_pin.sym} 80 -200 0 0 {name=l18 lab=lo}
C {lab_pin.sym} 120 -170 0 1 {name=l19 lab=mxn}
C {lab_pin.sym} 120 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l21 lab=mxn}
C {lab_pin.sym} 80 -40 0 0 {name=l22 lab=lob}
C {lab_pin.sym} 120 -10 0 1 {name=l23 lab=ifn}
C {lab_pin.sym} 120 -40 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=ifp}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=lob}
C {lab_pin.sym} 420 -170 0 1 {name=l27 lab=mxn}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l29 lab=mxn}
C {lab_pin.sym} 380 -40 0 0 {name=l30 lab=lo}
C {lab_pin.sym} 420 -10 0 1 {name=l31 lab=ifp}
C {lab_pin.sym} 420 -40 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l33 lab=ifn}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=lob}
C {lab_pin.sym} 720 -170 0 1 {name=l35 lab=mxp}
C {lab_pin.sym} 720 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l37 lab=mxp}
C {lab_pin.sym} 680 -40 0 0 {name=l38 lab=lo}
C {lab_pin.sym} 720 -10 0 1 {name=l39 lab=ifn}
C {lab_pin.sym} 720 -40 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -200 150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 120 0 1 {name=l41 lab=mxp}
C {lab_pin.sym} -200 180 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -50 150 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -50 120 0 1 {name=l43 lab=mxn}
C {lab_pin.sym} -50 180 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 150 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 120 0 1 {name=l45 lab=ifp}
C {lab_pin.sym} 100 180 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 150 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 250 120 0 1 {name=l47 lab=ifn}
C {lab_pin.sym} 250 180 0 1 {name=l48 lab=vss}
