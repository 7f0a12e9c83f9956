v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -20 0 0 {name=p3 lab=ifp}
C {ipin.sym} -260 20 0 0 {name=p4 lab=ifn}
C {opin.sym} 1180 -260 0 0 {name=p5 lab=mxp}
C {opin.sym} 1180 -300 0 0 {name=p6 lab=mxn}
C {ipin.sym} -260 -60 0 0 {name=p7 lab=lo}
C {ipin.sym} -260 60 0 0 {name=p8 lab=lob}
T {straight pair closes on lo, crossed pair on lob} -120 -470 0 0 0.3 0.3 {}
T {columns in the order drawn, each one transmission gate} -120 -430 0 0 0.2 0.2 {}
N -260 -20 900 -20 {lab=ifp}
N -260 20 900 20 {lab=ifn}
N -260 -60 900 -60 {lab=lo}
N -260 60 900 60 {lab=lob}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=lb1 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=lb2 lab=vss}
T {same as its NMOS: off near vcm, balances feedthrough} -20 -235 0 0 0.15 0.15 {}
T {L = 1u for the lower vth at slow and cold} -20 205 0 0 0.15 0.15 {}
N 20 -130 20 -20 {lab=ifp}
N 20 -20 20 130 {lab=ifp}
N 20 -190 20 -300 {lab=mxn}
N 20 190 20 300 {lab=mxn}
N -20 -160 -40 -160 {lab=lo}
N -40 -160 -40 -60 {lab=lo}
N -20 160 -60 160 {lab=lob}
N -60 160 -60 60 {lab=lob}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -160 0 1 {name=lb3 lab=vdd}
C {lab_pin.sym} 260 160 0 1 {name=lb4 lab=vss}
T {same as its NMOS: off near vcm, balances feedthrough} 220 -235 0 0 0.15 0.15 {}
T {L = 1u for the lower vth at slow and cold} 220 205 0 0 0.15 0.15 {}
N 260 -130 260 -20 {lab=ifp}
N 260 -20 260 130 {lab=ifp}
N 260 -190 260 -260 {lab=mxp}
N 260 190 260 260 {lab=mxp}
N 220 -160 200 -160 {lab=lob}
N 200 -160 200 60 {lab=lob}
N 220 160 180 160 {lab=lo}
N 180 160 180 -60 {lab=lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -160 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -160 0 1 {name=lb5 lab=vdd}
C {lab_pin.sym} 500 160 0 1 {name=lb6 lab=vss}
T {same as its NMOS: off near vcm, balances feedthrough} 460 -235 0 0 0.15 0.15 {}
T {L = 1u for the lower vth at slow and cold} 460 205 0 0 0.15 0.15 {}
N 500 -130 500 20 {lab=ifn}
N 500 20 500 130 {lab=ifn}
N 500 -190 500 -300 {lab=mxn}
N 500 190 500 300 {lab=mxn}
N 460 -160 440 -160 {lab=lob}
N 440 -160 440 60 {lab=lob}
N 460 160 420 160 {lab=lo}
N 420 160 420 -60 {lab=lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -160 0 1 {name=lb7 lab=vdd}
C {lab_pin.sym} 740 160 0 1 {name=lb8 lab=vss}
T {same as its NMOS: off near vcm, balances feedthrough} 700 -235 0 0 0.15 0.15 {}
T {L = 1u for the lower vth at slow and cold} 700 205 0 0 0.15 0.15 {}
N 740 -130 740 20 {lab=ifn}
N 740 20 740 130 {lab=ifn}
N 740 -190 740 -260 {lab=mxp}
N 740 190 740 260 {lab=mxp}
N 700 -160 680 -160 {lab=lo}
N 680 -160 680 -60 {lab=lo}
N 700 160 660 160 {lab=lob}
N 660 160 660 60 {lab=lob}
N -100 -260 1080 -260 {lab=mxp}
N -100 260 1080 260 {lab=mxp}
N 1080 -260 1080 260 {lab=mxp}
N 1080 -260 1180 -260 {lab=mxp}
N -100 -300 1140 -300 {lab=mxn}
N -100 300 1140 300 {lab=mxn}
N 1140 -300 1140 300 {lab=mxn}
N 1140 -300 1180 -300 {lab=mxn}
