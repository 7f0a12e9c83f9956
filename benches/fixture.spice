* noaquad testbench fixture
* a deck sets amp phi dcin srccm code1 code0 iqsel fif, and for ramps and
* steps rampfrom tramp stepamp tstep next1 next0 tcode

* supply and reference
vdd vdd 0 dc {vdd} pwl(0 {rampfrom*vdd} {tramp} {vdd})
iref iref 0 dc 10u pwl(0 {rampfrom*10u} {tramp} 10u)

* IF source: amp is the peak differential amplitude, phi its phase against lo_i
vsp srcp 0 dc {srccm + dcin/2} ac 0.5 sin({srccm + dcin/2} {amp/2} {fif} 0 0 {phi + 90})
vsn srcn 0 dc {srccm - dcin/2} ac 0.5 180 sin({srccm - dcin/2} {-amp/2} {fif} 0 0 {phi + 90})

* amplitude step at tstep, a whole number of IF periods so the phase holds
vstepp srcp_step srcp dc 0 sin(0 {stepamp/2} {fif} {tstep} 0 {phi + 90})
vstepn srcn_step srcn dc 0 sin(0 {-stepamp/2} {fif} {tstep} 0 {phi + 90})
rsp srcp_step inp 1k
rsn srcn_step inn 1k

* LO: lo_i is high for the half period centred on t = 1 us, lo_q a quarter period earlier
vloi loi_src 0 dc 0 pulse(0 {vdd} 0.749u 2n 2n 498n 1u)
vloq loq_src 0 dc 0 pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
rloi loi_src lo_i 100
rloq loq_src lo_q 100

* gain pins, static unless a deck moves them to next1, next0 at tcode
vg1 g1_src 0 dc {code1*vdd} pwl(0 {code1*vdd} {tcode} {code1*vdd} {tcode + 2n} {next1*vdd})
vg0 g0_src 0 dc {code0*vdd} pwl(0 {code0*vdd} {tcode} {code0*vdd} {tcode + 2n} {next0*vdd})
rg1 g1_src g1 100
rg0 g0_src g0 100
viq iq 0 dc {iqsel*vdd}

* output load
rlp outp 0 100k
rln outn 0 100k
clp outp 0 5p
cln outn 0 5p

xdut vdd 0 inp inn lo_i lo_q iq g1 g0 iref outp outn vcm noaquad
