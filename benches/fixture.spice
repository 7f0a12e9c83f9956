* noaquad testbench fixture
* a deck sets amp phi dcin srccm code1 code0 iqsel fif, and for ramps and
* steps rampfrom tramp stepamp tstep next1 next0 tcode; the test pins and the
* LO hold default here and are moved with alterparam
.param tsh=0 tin=0 tqs=0
.param loihold=0 loilevel=0 loqhold=0 loqlevel=0

* supply and reference
vdd vdd 0 dc {vdd} pwl(0 {rampfrom*vdd} {tramp} {vdd})
iref iref 0 dc 10u pwl(0 {rampfrom*10u} {tramp} 10u)
* the pin's capacitance, below what a pad and a tester lead give; without it an
* offset sample stopped on its time step at node iref (doc/notes/offset-iref-time-step.md)
ciref iref 0 1p

* IF source: amp is the peak differential amplitude, phi its phase against lo_i
vsp srcp 0 dc {srccm + dcin/2} ac 0.5 sin({srccm + dcin/2} {amp/2} {fif} 0 0 {phi + 90})
vsn srcn 0 dc {srccm - dcin/2} ac 0.5 180 sin({srccm - dcin/2} {-amp/2} {fif} 0 0 {phi + 90})

* amplitude step at tstep, a whole number of IF periods so the phase holds
vstepp srcp_step srcp dc 0 sin(0 {stepamp/2} {fif} {tstep} 0 {phi + 90})
vstepn srcn_step srcn dc 0 sin(0 {-stepamp/2} {fif} {tstep} 0 {phi + 90})
rsp srcp_step inp 1k
rsn srcn_step inn 1k

* LO: lo_i is high for the half period centred on t = 1 us, lo_q a quarter period
* earlier; loihold = 1 holds lo_i at loilevel, loqhold = 1 holds lo_q
vloi loi_src 0 dc {loihold*loilevel*vdd}
+ pulse({loihold*loilevel*vdd} {(1 - loihold + loihold*loilevel)*vdd} 0.749u 2n 2n 498n 1u)
vloq loq_src 0 dc {loqhold*loqlevel*vdd}
+ pulse({loqhold*loqlevel*vdd} {(1 - loqhold + loqhold*loqlevel)*vdd} 0.499u 2n 2n 498n 1u)
rloi loi_src lo_i 100
rloq loq_src lo_q 100

* gain pins, static unless a deck moves them to next1, next0 at tcode
vg1 g1_src 0 dc {code1*vdd} pwl(0 {code1*vdd} {tcode} {code1*vdd} {tcode + 2n} {next1*vdd})
vg0 g0_src 0 dc {code0*vdd} pwl(0 {code0*vdd} {tcode} {code0*vdd} {tcode + 2n} {next0*vdd})
rg1 g1_src g1 100
rg0 g0_src g0 100
viq iq 0 dc {iqsel*vdd}

* test pins, static
vtsh tsh_src 0 dc {tsh*vdd}
vtin tin_src 0 dc {tin*vdd}
vtqs tqs_src 0 dc {tqs*vdd}
rtsh tsh_src tshort 100
rtin tin_src tinj 100
rtqs tqs_src tq 100

* output load
rlp outp 0 100k
rln outn 0 100k
clp outp 0 5p
cln outn 0 5p

xdut vdd 0 inp inn lo_i lo_q iq g1 g0 tshort tinj tq iref outp outn vcm noaquad
