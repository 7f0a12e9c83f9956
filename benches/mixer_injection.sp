mixer injection: DC output of the quad from charge injection with the IF at rest
.include $ROOT/spice/lpf.spice
.param vcm=0.35 tmax=1n
.csparam tmax={tmax}

* break-before-make gap of lodrv into the quad, between mid-supply crossings,
* taken at each corner's supply (213 ps at 1.2 V, 331 ps at 1.08 V, 153 ps at 1.32 V)
.param gap={vdd < 1.14 ? 331p : (vdd > 1.26 ? 153p : 213p)}

vdd vdd 0 dc {vdd}
vcm vcm 0 dc {vcm}

* IF amplifier output at 18 dB, one side of its differential output impedance
* (82 ohm at DC, rising through 125 ohm at 1 MHz to 2 kohm near 30 MHz)
rop vcm ifp_dc 82
lop ifp_dc ifp_hf 14.8u
rpp ifp_dc ifp_hf 2.2k
rip ifp_hf ifp 1m
cop ifp 0 0.45p
ron vcm ifn_dc 82
lon ifn_dc ifn_hf 14.8u
rpn ifn_dc ifn_hf 2.2k
rin ifn_hf ifn 1m
con ifn 0 0.45p

* LO with 2 ns edges; lo is high from 0.25 us, lob from 0.75 us, in 1 us periods
vlo lo_src 0 dc 0 pulse(0 {vdd} {0.25u + gap/2 - 1n} 2n 2n {0.5u - gap - 2n} 1u)
vlob lob_src 0 dc 0 pulse({vdd} 0 {0.25u - gap/2 - 1n} 2n 2n {0.5u + gap - 2n} 1u)
rlo lo_src lo 100
rlob lob_src lob 100

xdut vdd 0 ifp ifn mxp mxn lo lob mixer

* lowpass network, its summing nodes and outputs at the virtual ground
xnet 0 mxp mxn vcm vcm vcm vcm lpf_network

.control
set num_threads=1

tran 0.1n 6u 0 $&tmax
let vmix = v(mxp) - v(mxn)
meas tran mix_avg avg vmix from=2u to=6u

* chain gain from its input to the mixer output is (2/pi) x 8
let mixer_uv = 1e6 * mix_avg
let offset_uv = mixer_uv / (2 / pi * 8)
print mixer_uv offset_uv
.endc
.end
