v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1200 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 1200 -540 0 0 {name=p3 lab=g1}
C {ipin.sym} 1200 -510 0 0 {name=p4 lab=g0}
C {opin.sym} 1200 -480 0 0 {name=p5 lab=tap1}
C {opin.sym} 1200 -450 0 0 {name=p6 lab=tap2}
C {opin.sym} 1200 -420 0 0 {name=p7 lab=tap4}
C {opin.sym} 1200 -390 0 0 {name=p8 lab=tap8}
C {opin.sym} 1200 -360 0 0 {name=p9 lab=shunt1}
C {opin.sym} 1200 -330 0 0 {name=p10 lab=shunt2}
C {opin.sym} 1200 -300 0 0 {name=p11 lab=shunt4}
T {decoder: minimum length, 0.5u nmos, 1u pmos} 1500 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1480 -560 0 0 {name=l118 lab=g1}
C {lab_pin.sym} 1520 -530 0 1 {name=l119 lab=g1b}
C {lab_pin.sym} 1520 -560 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -460 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -490 0 1 {name=l121 lab=g1b}
C {lab_pin.sym} 1480 -460 0 0 {name=l122 lab=g1}
C {lab_pin.sym} 1520 -430 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 -460 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -560 0 0 {name=MPG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -590 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1640 -560 0 0 {name=l126 lab=g0}
C {lab_pin.sym} 1680 -530 0 1 {name=l127 lab=g0b}
C {lab_pin.sym} 1680 -560 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -460 0 0 {name=MNG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -490 0 1 {name=l129 lab=g0b}
C {lab_pin.sym} 1640 -460 0 0 {name=l130 lab=g0}
C {lab_pin.sym} 1680 -430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1680 -460 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -360 0 0 {name=MPD1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1480 -360 0 0 {name=l134 lab=g1}
C {lab_pin.sym} 1520 -330 0 1 {name=l135 lab=d1_s}
C {lab_pin.sym} 1520 -360 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=MPD1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l137 lab=d1_s}
C {lab_pin.sym} 1480 -280 0 0 {name=l138 lab=g0}
C {lab_pin.sym} 1520 -250 0 1 {name=l139 lab=sel1}
C {lab_pin.sym} 1520 -280 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -180 0 0 {name=MND1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 1 {name=l141 lab=sel1}
C {lab_pin.sym} 1480 -180 0 0 {name=l142 lab=g1}
C {lab_pin.sym} 1520 -150 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1520 -180 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -180 0 0 {name=MND1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -210 0 1 {name=l145 lab=sel1}
C {lab_pin.sym} 1600 -180 0 0 {name=l146 lab=g0}
C {lab_pin.sym} 1640 -150 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1640 -180 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MPD2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1780 -360 0 0 {name=l150 lab=g1}
C {lab_pin.sym} 1820 -330 0 1 {name=l151 lab=d2_s}
C {lab_pin.sym} 1820 -360 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -280 0 0 {name=MPD2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 1 {name=l153 lab=d2_s}
C {lab_pin.sym} 1780 -280 0 0 {name=l154 lab=g0b}
C {lab_pin.sym} 1820 -250 0 1 {name=l155 lab=sel2}
C {lab_pin.sym} 1820 -280 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=MND2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 1 {name=l157 lab=sel2}
C {lab_pin.sym} 1780 -180 0 0 {name=l158 lab=g1}
C {lab_pin.sym} 1820 -150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 -180 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -180 0 0 {name=MND2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -210 0 1 {name=l161 lab=sel2}
C {lab_pin.sym} 1900 -180 0 0 {name=l162 lab=g0b}
C {lab_pin.sym} 1940 -150 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1940 -180 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MPD4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2080 -360 0 0 {name=l166 lab=g1b}
C {lab_pin.sym} 2120 -330 0 1 {name=l167 lab=d4_s}
C {lab_pin.sym} 2120 -360 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -280 0 0 {name=MPD4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 1 {name=l169 lab=d4_s}
C {lab_pin.sym} 2080 -280 0 0 {name=l170 lab=g0}
C {lab_pin.sym} 2120 -250 0 1 {name=l171 lab=sel4}
C {lab_pin.sym} 2120 -280 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=MND4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l173 lab=sel4}
C {lab_pin.sym} 2080 -180 0 0 {name=l174 lab=g1b}
C {lab_pin.sym} 2120 -150 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 -180 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -180 0 0 {name=MND4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -210 0 1 {name=l177 lab=sel4}
C {lab_pin.sym} 2200 -180 0 0 {name=l178 lab=g0}
C {lab_pin.sym} 2240 -150 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2240 -180 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -360 0 0 {name=MPD8A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2380 -360 0 0 {name=l182 lab=g1b}
C {lab_pin.sym} 2420 -330 0 1 {name=l183 lab=d8_s}
C {lab_pin.sym} 2420 -360 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -280 0 0 {name=MPD8B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -310 0 1 {name=l185 lab=d8_s}
C {lab_pin.sym} 2380 -280 0 0 {name=l186 lab=g0b}
C {lab_pin.sym} 2420 -250 0 1 {name=l187 lab=sel8}
C {lab_pin.sym} 2420 -280 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=MND8A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 1 {name=l189 lab=sel8}
C {lab_pin.sym} 2380 -180 0 0 {name=l190 lab=g1b}
C {lab_pin.sym} 2420 -150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2420 -180 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -180 0 0 {name=MND8B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -210 0 1 {name=l193 lab=sel8}
C {lab_pin.sym} 2500 -180 0 0 {name=l194 lab=g0b}
C {lab_pin.sym} 2540 -150 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2540 -180 0 1 {name=l196 lab=vss}
T {late copy of each select: long-channel inverter into 96 fF, 3.5 to 7 ns} 2700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPW1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l198 lab=sel1}
C {lab_pin.sym} 1520 30 0 1 {name=l199 lab=slow1}
C {lab_pin.sym} 1520 0 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNW1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l201 lab=slow1}
C {lab_pin.sym} 1480 100 0 0 {name=l202 lab=sel1}
C {lab_pin.sym} 1520 130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 60 0 0 {name=CD1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 30 0 1 {name=l205 lab=slow1}
C {lab_pin.sym} 1640 90 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 240 0 0 {name=MPL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1480 240 0 0 {name=l208 lab=slow1}
C {lab_pin.sym} 1520 270 0 1 {name=l209 lab=late1}
C {lab_pin.sym} 1520 240 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=MNL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 1 {name=l211 lab=late1}
C {lab_pin.sym} 1480 340 0 0 {name=l212 lab=slow1}
C {lab_pin.sym} 1520 370 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1520 340 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 460 0 0 {name=MPTA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1480 460 0 0 {name=l216 lab=sel1}
C {lab_pin.sym} 1520 490 0 1 {name=l217 lab=tapb1}
C {lab_pin.sym} 1520 460 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 460 0 0 {name=MPTA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 430 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1600 460 0 0 {name=l220 lab=late1}
C {lab_pin.sym} 1640 490 0 1 {name=l221 lab=tapb1}
C {lab_pin.sym} 1640 460 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 560 0 0 {name=MNTA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l223 lab=tapb1}
C {lab_pin.sym} 1480 560 0 0 {name=l224 lab=sel1}
C {lab_pin.sym} 1520 590 0 1 {name=l225 lab=ta1_s}
C {lab_pin.sym} 1520 560 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNTA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l227 lab=ta1_s}
C {lab_pin.sym} 1480 640 0 0 {name=l228 lab=late1}
C {lab_pin.sym} 1520 670 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1520 640 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=MPTD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1480 760 0 0 {name=l232 lab=tapb1}
C {lab_pin.sym} 1520 790 0 1 {name=l233 lab=tap1}
C {lab_pin.sym} 1520 760 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=MNTD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l235 lab=tap1}
C {lab_pin.sym} 1480 860 0 0 {name=l236 lab=tapb1}
C {lab_pin.sym} 1520 890 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1520 860 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 980 0 0 {name=MPSH1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1480 980 0 0 {name=l240 lab=sel1}
C {lab_pin.sym} 1520 1010 0 1 {name=l241 lab=sh1_s}
C {lab_pin.sym} 1520 980 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1060 0 0 {name=MPSH1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l243 lab=sh1_s}
C {lab_pin.sym} 1480 1060 0 0 {name=l244 lab=late1}
C {lab_pin.sym} 1520 1090 0 1 {name=l245 lab=shuntb1}
C {lab_pin.sym} 1520 1060 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MNSH1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l247 lab=shuntb1}
C {lab_pin.sym} 1480 1160 0 0 {name=l248 lab=sel1}
C {lab_pin.sym} 1520 1190 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1520 1160 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1160 0 0 {name=MNSH1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1130 0 1 {name=l251 lab=shuntb1}
C {lab_pin.sym} 1600 1160 0 0 {name=l252 lab=late1}
C {lab_pin.sym} 1640 1190 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1640 1160 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1260 0 0 {name=MPSD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1480 1260 0 0 {name=l256 lab=shuntb1}
C {lab_pin.sym} 1520 1290 0 1 {name=l257 lab=shunt1}
C {lab_pin.sym} 1520 1260 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1360 0 0 {name=MNSD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l259 lab=shunt1}
C {lab_pin.sym} 1480 1360 0 0 {name=l260 lab=shuntb1}
C {lab_pin.sym} 1520 1390 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1520 1360 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPW2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l264 lab=sel2}
C {lab_pin.sym} 1820 30 0 1 {name=l265 lab=slow2}
C {lab_pin.sym} 1820 0 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNW2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l267 lab=slow2}
C {lab_pin.sym} 1780 100 0 0 {name=l268 lab=sel2}
C {lab_pin.sym} 1820 130 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l270 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1940 60 0 0 {name=CD2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l271 lab=slow2}
C {lab_pin.sym} 1940 90 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=MPL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1780 240 0 0 {name=l274 lab=slow2}
C {lab_pin.sym} 1820 270 0 1 {name=l275 lab=late2}
C {lab_pin.sym} 1820 240 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=MNL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l277 lab=late2}
C {lab_pin.sym} 1780 340 0 0 {name=l278 lab=slow2}
C {lab_pin.sym} 1820 370 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1820 340 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 460 0 0 {name=MPTA2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1780 460 0 0 {name=l282 lab=sel2}
C {lab_pin.sym} 1820 490 0 1 {name=l283 lab=tapb2}
C {lab_pin.sym} 1820 460 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 460 0 0 {name=MPTA2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 430 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1900 460 0 0 {name=l286 lab=late2}
C {lab_pin.sym} 1940 490 0 1 {name=l287 lab=tapb2}
C {lab_pin.sym} 1940 460 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=MNTA2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l289 lab=tapb2}
C {lab_pin.sym} 1780 560 0 0 {name=l290 lab=sel2}
C {lab_pin.sym} 1820 590 0 1 {name=l291 lab=ta2_s}
C {lab_pin.sym} 1820 560 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MNTA2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l293 lab=ta2_s}
C {lab_pin.sym} 1780 640 0 0 {name=l294 lab=late2}
C {lab_pin.sym} 1820 670 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1820 640 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 760 0 0 {name=MPTD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1780 760 0 0 {name=l298 lab=tapb2}
C {lab_pin.sym} 1820 790 0 1 {name=l299 lab=tap2}
C {lab_pin.sym} 1820 760 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=MNTD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l301 lab=tap2}
C {lab_pin.sym} 1780 860 0 0 {name=l302 lab=tapb2}
C {lab_pin.sym} 1820 890 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1820 860 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 980 0 0 {name=MPSH2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 950 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1780 980 0 0 {name=l306 lab=sel2}
C {lab_pin.sym} 1820 1010 0 1 {name=l307 lab=sh2_s}
C {lab_pin.sym} 1820 980 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1060 0 0 {name=MPSH2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l309 lab=sh2_s}
C {lab_pin.sym} 1780 1060 0 0 {name=l310 lab=late2}
C {lab_pin.sym} 1820 1090 0 1 {name=l311 lab=shuntb2}
C {lab_pin.sym} 1820 1060 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1160 0 0 {name=MNSH2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l313 lab=shuntb2}
C {lab_pin.sym} 1780 1160 0 0 {name=l314 lab=sel2}
C {lab_pin.sym} 1820 1190 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1820 1160 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1160 0 0 {name=MNSH2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1130 0 1 {name=l317 lab=shuntb2}
C {lab_pin.sym} 1900 1160 0 0 {name=l318 lab=late2}
C {lab_pin.sym} 1940 1190 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1940 1160 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1260 0 0 {name=MPSD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1780 1260 0 0 {name=l322 lab=shuntb2}
C {lab_pin.sym} 1820 1290 0 1 {name=l323 lab=shunt2}
C {lab_pin.sym} 1820 1260 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1360 0 0 {name=MNSD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l325 lab=shunt2}
C {lab_pin.sym} 1780 1360 0 0 {name=l326 lab=shuntb2}
C {lab_pin.sym} 1820 1390 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1820 1360 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPW4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l330 lab=sel4}
C {lab_pin.sym} 2120 30 0 1 {name=l331 lab=slow4}
C {lab_pin.sym} 2120 0 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNW4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l333 lab=slow4}
C {lab_pin.sym} 2080 100 0 0 {name=l334 lab=sel4}
C {lab_pin.sym} 2120 130 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 60 0 0 {name=CD4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 30 0 1 {name=l337 lab=slow4}
C {lab_pin.sym} 2240 90 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=MPL4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2080 240 0 0 {name=l340 lab=slow4}
C {lab_pin.sym} 2120 270 0 1 {name=l341 lab=late4}
C {lab_pin.sym} 2120 240 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 0 {name=MNL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l343 lab=late4}
C {lab_pin.sym} 2080 340 0 0 {name=l344 lab=slow4}
C {lab_pin.sym} 2120 370 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 2120 340 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 460 0 0 {name=MPTA4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 2080 460 0 0 {name=l348 lab=sel4}
C {lab_pin.sym} 2120 490 0 1 {name=l349 lab=tapb4}
C {lab_pin.sym} 2120 460 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 460 0 0 {name=MPTA4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 430 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 2200 460 0 0 {name=l352 lab=late4}
C {lab_pin.sym} 2240 490 0 1 {name=l353 lab=tapb4}
C {lab_pin.sym} 2240 460 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 560 0 0 {name=MNTA4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l355 lab=tapb4}
C {lab_pin.sym} 2080 560 0 0 {name=l356 lab=sel4}
C {lab_pin.sym} 2120 590 0 1 {name=l357 lab=ta4_s}
C {lab_pin.sym} 2120 560 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNTA4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l359 lab=ta4_s}
C {lab_pin.sym} 2080 640 0 0 {name=l360 lab=late4}
C {lab_pin.sym} 2120 670 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 760 0 0 {name=MPTD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2080 760 0 0 {name=l364 lab=tapb4}
C {lab_pin.sym} 2120 790 0 1 {name=l365 lab=tap4}
C {lab_pin.sym} 2120 760 0 1 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 860 0 0 {name=MNTD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l367 lab=tap4}
C {lab_pin.sym} 2080 860 0 0 {name=l368 lab=tapb4}
C {lab_pin.sym} 2120 890 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 2120 860 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 980 0 0 {name=MPSH4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 950 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2080 980 0 0 {name=l372 lab=sel4}
C {lab_pin.sym} 2120 1010 0 1 {name=l373 lab=sh4_s}
C {lab_pin.sym} 2120 980 0 1 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1060 0 0 {name=MPSH4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l375 lab=sh4_s}
C {lab_pin.sym} 2080 1060 0 0 {name=l376 lab=late4}
C {lab_pin.sym} 2120 1090 0 1 {name=l377 lab=shuntb4}
C {lab_pin.sym} 2120 1060 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1160 0 0 {name=MNSH4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l379 lab=shuntb4}
C {lab_pin.sym} 2080 1160 0 0 {name=l380 lab=sel4}
C {lab_pin.sym} 2120 1190 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 2120 1160 0 1 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1160 0 0 {name=MNSH4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1130 0 1 {name=l383 lab=shuntb4}
C {lab_pin.sym} 2200 1160 0 0 {name=l384 lab=late4}
C {lab_pin.sym} 2240 1190 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 2240 1160 0 1 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1260 0 0 {name=MPSD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 2080 1260 0 0 {name=l388 lab=shuntb4}
C {lab_pin.sym} 2120 1290 0 1 {name=l389 lab=shunt4}
C {lab_pin.sym} 2120 1260 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=MNSD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l391 lab=shunt4}
C {lab_pin.sym} 2080 1360 0 0 {name=l392 lab=shuntb4}
C {lab_pin.sym} 2120 1390 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 2120 1360 0 1 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPW8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l396 lab=sel8}
C {lab_pin.sym} 2420 30 0 1 {name=l397 lab=slow8}
C {lab_pin.sym} 2420 0 0 1 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNW8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l399 lab=slow8}
C {lab_pin.sym} 2380 100 0 0 {name=l400 lab=sel8}
C {lab_pin.sym} 2420 130 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l402 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2540 60 0 0 {name=CD8 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l403 lab=slow8}
C {lab_pin.sym} 2540 90 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 240 0 0 {name=MPL8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 2380 240 0 0 {name=l406 lab=slow8}
C {lab_pin.sym} 2420 270 0 1 {name=l407 lab=late8}
C {lab_pin.sym} 2420 240 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=MNL8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l409 lab=late8}
C {lab_pin.sym} 2380 340 0 0 {name=l410 lab=slow8}
C {lab_pin.sym} 2420 370 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 2420 340 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 460 0 0 {name=MPTA8A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 2380 460 0 0 {name=l414 lab=sel8}
C {lab_pin.sym} 2420 490 0 1 {name=l415 lab=tapb8}
C {lab_pin.sym} 2420 460 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 460 0 0 {name=MPTA8B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 430 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 2500 460 0 0 {name=l418 lab=late8}
C {lab_pin.sym} 2540 490 0 1 {name=l419 lab=tapb8}
C {lab_pin.sym} 2540 460 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=MNTA8A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l421 lab=tapb8}
C {lab_pin.sym} 2380 560 0 0 {name=l422 lab=sel8}
C {lab_pin.sym} 2420 590 0 1 {name=l423 lab=ta8_s}
C {lab_pin.sym} 2420 560 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MNTA8B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 1 {name=l425 lab=ta8_s}
C {lab_pin.sym} 2380 640 0 0 {name=l426 lab=late8}
C {lab_pin.sym} 2420 670 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 2420 640 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 760 0 0 {name=MPTD8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 2380 760 0 0 {name=l430 lab=tapb8}
C {lab_pin.sym} 2420 790 0 1 {name=l431 lab=tap8}
C {lab_pin.sym} 2420 760 0 1 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 860 0 0 {name=MNTD8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l433 lab=tap8}
C {lab_pin.sym} 2380 860 0 0 {name=l434 lab=tapb8}
C {lab_pin.sym} 2420 890 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 2420 860 0 1 {name=l436 lab=vss}
T {tap enable = sel and late, shunt enable = sel or late} 2700 460 0 0 0.2 0.2 {}
T {a tap must never close without its shunt, because the loop then runs} 2700 490 0 0 0.2 0.2 {}
T {near a feedback factor of 0.52 on an OTA compensated for 1/9} 2700 510 0 0 0.2 0.2 {}
T {drivers: 1u/2u for the 24u tap 1 gate} 2700 760 0 0 0.2 0.2 {}
T {pull-downs: 0.15u x 100u, 0.21 to 0.27 uA at vdd, so an open pin reads low} 1200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -320 0 0 {name=MPULL1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l440 lab=g1}
C {lab_pin.sym} 1180 -320 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 1220 -290 0 1 {name=l442 lab=vss}
C {lab_pin.sym} 1220 -320 0 1 {name=l443 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=MPULL0 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l444 lab=g0}
C {lab_pin.sym} 1180 -180 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 1220 -180 0 1 {name=l447 lab=vss}
