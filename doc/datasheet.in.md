# noaquad

noaquad is the IF-to-DC coherent detector of a dielectric-spectroscopy
receiver in IHP SG13G2. It takes the 1 MHz differential IF of a
frequency-response-analysis receiver and returns a differential DC voltage
proportional to the IF amplitude times the cosine (I mode) or the sine (Q
mode) of its phase against the LO. The IF is amplified by 0, 6, 12 or 18 dB,
multiplied by the square-wave LO in a passive transmission-gate mixer, and
filtered by a first-order active-RC lowpass with a 10 kHz corner. The passive
mixer chops the IF amplifier's offset up to 1 MHz, where the lowpass removes
it, so the DC offset comes only from the lowpass amplifier and from charge
injection in the mixer.

A production test mode shorts the input for an offset read or injects a
20 mV step or square wave cut from an internal reference. A SystemVerilog
sequencer steps the test mode for a tester and strobes a sample pin after a
fixed settle count. A real-number SystemVerilog model of the chain, with its
parameters taken from block simulations, stands in for the transistors in
system simulations.

Every device is a 1.2 V kit device (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh,
cap_cmim). The lowpass amplifier and the mixer quad are drawn.

## Block diagram

```
 iref ---> [bias] ---> bias currents to ota_if and ota_lp; vcm

            testmode      ifamp                                  lpf
          +----------+  +-------------------+  ifp  +-------+  mxp  +---------------------+
 inp ---->| series,  |->| ifgain: Rin,      |------>|       |------>| R1, R2 || C (rhigh, |---> outp
 inn ---->| short,   |->| ladder; ota_if    |------>| mixer |------>| cap_cmim), ota_lp   |---> outn
 tshort ->| injection|  | gain_decoder      |  ifn  +-------+  mxn  +---------------------+
 tinj, tq>+----------+  +-------------------+           ^ lo, lob
 g1, g0 --------------------^                           |
 lo_i, lo_q, iq ---------------------------------> [lodrv]
```

| block | contents |
|---|---|
| testmode | series switches from the pins, shorting switches to vcm, and the 20 mV attenuator with its commutating switches |
| ifamp | input resistors, rppd feedback ladder with taps at 1, 2, 4 and 8 units, tap gates, noise-gain shunts, gain decoder, and ota_if, a two-stage Miller fully differential OTA with continuous-time resistive CMFB |
| mixer | double-balanced quad of transmission gates; the straight pair (ifp to mxp) closes while the selected LO is high |
| lodrv | I/Q select and complementary gate drivers |
| lpf | R1 (rhigh, split in halves with 0.37 pF across the midpoints), R2 and C (cap_cmim), and ota_lp, the same OTA topology sized for offset, noise and the 5 pF load |
| bias | cascode mirror tree from the 10 uA reference, and vcm |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | IF, 1 MHz, full scale 40 mV peak differential at 18 dB, common mode vcm ± 30 mV |
| lo_i, lo_q | in | 1 MHz square waves, rail to rail; lo_q leads lo_i by a quarter period |
| iq | in | 0 selects lo_i (I mode), 1 selects lo_q (Q mode) |
| g1, g0 | in | gain code: 00, 01, 10, 11 for 0, 6, 12, 18 dB |
| tshort, tinj, tq | in | test mode (see below); all low in normal operation |
| iref | in | 10 uA sunk from the chip's reference |
| outp, outn | out | DC output around vcm |
| vcm | out | 0.35 V common-mode reference for the IF source; no load current |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | −40 to 85 °C |
| reference current | 10 uA into iref |
| IF source | 1 kΩ per side, common mode 0.35 V |
| LO | 1 MHz, rail to rail, 2 ns edges, through 100 Ω |
| output load | 100 kΩ and 5 pF on each output |
| full scale | 40 mV peak differential at 18 dB |

The amplitude A and phase φ are those of the source behind its 1 kΩ, so
every gain, K and full scale counts the source impedance.

## Transfer function

In I mode the output is

    outp − outn = K·A·cos(φ − θ) + v_out,0

and in Q mode K·A·sin(φ − θ) + v_out,0, where φ is the IF phase against
lo_i, θ the chain's phase shift at 1 MHz and v_out,0 the output offset.
K = (2/π)·g·G, with g the IF amplifier's gain and G = R2/R1 = 1 the lowpass
gain. Both stages invert, so g and G are negative and K is positive:
outp − outn is positive for φ = 0 in I mode and for φ = 90° in Q mode. At
18 dB, g = −8 and K = 5.09 V/V, and full scale gives 204 mV at the output.
The lowpass time constant R2·C is 15.9 us at typ and up to 25 us at slow.

## Electrical characteristics

The figures come from @run. Corners are typ (tt, 1.20 V,
27 °C), slow (ss, 1.08 V, −40 °C, resistors and capacitors worst case) and
fast (ff, 1.32 V, 85 °C, best case). Min and max are over the three corners.
In the chain's figures ota_lp and the mixer are simulated from their
extracted layouts (capacitance only) and every other cell from its schematic
with estimated wire loads. The offset is the mean ± 3σ of 30 fixed-seed
mismatch samples at typ.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
@row noaquad offset | input-referred offset at 18 dB, mean ± 3σ | ±3 | mV | transistors, core extracted
@row noaquad gain_step | gain step error, worst of 6, 12, 18 dB | 0.5 | dB | transistors, core extracted
@row noaquad phase_spread | phase spread at 1 MHz over the four codes | 5 | deg | transistors, core extracted
@row noaquad linearity | nonlinearity, 2 to 40 mV at 18 dB | 1 | % FS | transistors, core extracted
@row noaquad settling | error 150 us after a 20 to 40 mV step, input at 0° | 1 | % | transistors, core extracted
@row noaquad settling_45 | error 150 us after a 20 to 40 mV step, input at 45° | 1 | % | transistors, core extracted
@row noaquad power | supply power at full scale | 1.6 | mW | transistors, core extracted
@row noaquad detect | residual of the joint I and Q cosine fit | 1 | % FS | transistors, core extracted
@row noaquad detect_typ | settled pins against the mixer average | 1 | % FS | transistors, core extracted
@row noaquad if_margin | IF loop phase margin, worst code | ≥ 45 | deg | transistors, core extracted
@row noaquad if_cm_margin | IF common-mode loop phase margin | ≥ 45 | deg | transistors, core extracted
@row noaquad lp_margin | lowpass loop phase margin | ≥ 45 | deg | transistors, core extracted
@row noaquad lp_cm_margin | lowpass common-mode loop phase margin | ≥ 45 | deg | transistors, core extracted
@row noaquad startup | start-up, common modes settled after the supply ramp | 20 | us | transistors, core extracted
@row noaquad noise | input-referred noise in the filter band (estimate) | 15 | uVrms | transistors, core extracted
@row noaquad ripple | 1 and 2 MHz ripple at 40 mV | 5 | mV p-p | transistors, core extracted
@row ota_lp offset | ota_lp input-referred offset in its lowpass loop, mean ± 3σ | ±3 | mV | extracted
@row mixer injection | mixer DC output from charge injection, referred to the input, mean ± 3σ | ±300 | uV | extracted

The noise and ripple figures are stretch targets. The noise figure is an
estimate from .noise with the LO static, because ngspice has no periodic
noise analysis. The IF amplifier's baseband share is taken out and its
density at the LO's odd harmonics is folded back in.

![gain and phase of the IF amplifier](images/gain.png)

![loop gains](images/loops.png)

![noise density](images/noise.png)

![step response](images/step.png)

![DC output against amplitude](images/amplitude.png)

## Layout

ota_lp with its CMFB (154.2 × 172.4 um) and the mixer quad (20.8 × 12.8 um)
are drawn by Magic Tcl scripts (layout/ota_lp.tcl, layout/mixer.tcl). The
input pair of ota_lp is placed in two rows in common centroid with end
dummies, and the mixer's gates are two mirrored rows with equal LO risers.
Both pass the kit's DRC and LVS and are extracted with capacitance only.

![ota_lp](images/ota_lp.png)

![mixer](images/mixer.png)
