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
 iref ---- [bias] ---> bias currents to ota_if and ota_lp; vcm

          ifamp                                          lpf
         +------------------------------+  ifp  +-------+  mxp  +---------------------+
 inp --->| ifgain: Rin, ladder, shunts  |------>|       |------>| R1, R2 || C (rhigh, |---> outp
 inn --->| testmode at the summing nodes|------>| mixer |------>| cap_cmim), ota_lp   |---> outn
 tshort >| ota_if, gain_decoder         |  ifn  +-------+  mxn  +---------------------+
 tinj  ->|                              |           ^ lo, lob
 tq    ->|                              |           |
 g1, g0 >+------------------------------+           |
 lo_i, lo_q, iq ---------------------------------> [lodrv]
 trim7 … trim0 --------------------------------------------------> [trimdac] on ota_lp's first stage
 cen, cswap, lo_i ------------------------------> [cmp] on outp, outn ---> dec
```

| block | contents |
|---|---|
| testmode | series switches between the input resistors' far ends and ota_if's summing nodes, the test path's own input resistors tied to vcm, and the 20 mV attenuator with its commutating switches; pull-downs on tshort, tinj and tq |
| ifamp | input resistors, rppd feedback ladder with taps at 1, 2, 4 and 8 units, tap gates, noise-gain shunts, gain decoder, and ota_if, a two-stage Miller fully differential OTA with continuous-time resistive CMFB (an equal pair with a mirror load); pull-downs on g1 and g0 |
| mixer | double-balanced quad of transmission gates; the straight pair (ifp to mxp) closes while the selected LO is high |
| lodrv | I/Q select and complementary gate drivers; pull-down on iq |
| lpf | R1 (rhigh, split in halves with 0.37 pF across the midpoints), R2 and C (cap_cmim), and ota_lp, the same two-stage topology sized for offset, noise and the 5 pF load, whose CMFB drives the gates of its first-stage loads |
| trimdac | offset trim on ota_lp's first-stage nodes: binary PMOS sources of sign and 7 bits from a 2.5 uA copy of the reference, each steered to a selected node (into ap or an by the sign) or to an idle node split equally between ap and an, with NMOS sinks that take half the DAC's current back out of each node |
| cmp | trim comparator on outp and outn: NMOS input switches that cross the inputs with cswap, an always-on PMOS preamplifier, and a latch strobed by lo_i (or its inverse with cswap) after cen rises, held statically until cen falls |
| bias | cascode mirror tree from the 10 uA reference, vcm, and the trim DAC's and comparator's reference legs |

## Interface

| pin | direction | level | load or source | driven by |
|---|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | 0.67 to 0.85 mW at full scale | the supply |
| inp, inn | in | 1 MHz IF, full scale 40 mV peak differential at 18 dB, common mode vcm ± 30 mV | about 9 kΩ each to a virtual ground (table below) | the IF source, 1 kΩ per side |
| lo_i, lo_q | in | 1 MHz square waves, rail to rail; lo_q leads lo_i by a quarter period | CMOS gates of lodrv and testmode | the LO generator, through 100 Ω |
| iq | in | static CMOS level; 0 selects lo_i (I mode), 1 selects lo_q (Q mode) | CMOS gate, pulled low on chip by about 0.2 uA | the system's controller |
| g1, g0 | in | static CMOS levels; 00, 01, 10, 11 for 0, 6, 12, 18 dB | CMOS gates of gain_decoder, each pulled low on chip by about 0.2 uA | the system's controller |
| tshort, tinj, tq | in | static CMOS levels; all low in normal operation (see Test mode) | CMOS gates of testmode, each pulled low on chip by about 0.2 uA | the tester, through the sequencer |
| trim7 … trim0 | in | static CMOS levels; trim7 is the sign (1 lowers outp − outn), trim6 … trim0 the magnitude; all low is no trim | CMOS gates of trimdac, without pull-downs | the sequencer |
| cen, cswap | in | static CMOS levels, low in normal operation (see Offset trim) | CMOS gates of cmp, without pull-downs | the sequencer |
| dec | out | CMOS level; the trim comparator's decision, low while cen is low | 1 pF, as characterised | cmp |
| iref | reference current, out of the pin | 10 uA, tested from 8 to 12 uA; the pin sits between 0.22 and 0.71 V (table below) | the bias cell's PMOS mirror input and its rppd, from vdd | an external current sink from the pin to vss |
| outp, outn | out | DC output around vcm | 100 kΩ and 5 pF to ground on each, as characterised | ota_lp |
| vcm | out | 0.35 V common-mode reference for the IF source | no load current | a source follower in the bias cell |

Each control pin but the trim pins, cen and cswap has an NMOS pull-down of 0.21 to 0.27 uA,
so an open pin reads low (18 dB is then 00, that is 0 dB, and the test mode
is off), but the pins are meant to be driven to vss or vdd at all times. The
trim pins, cen and cswap must be driven: an open one leaves its switches undefined. The reference current is drawn out of iref by a sink outside the chip, and the
bias cell copies it to both OTAs, to vcm and to the test mode. The sink must
therefore hold its current with the pin as low as 0.22 V.

The figures of this section and of Mode changes and abnormal inputs come
from `make interface`, whose log is doc/runs/interface.log. ota_lp and the mixer are simulated from
their extracted layouts and every other cell from its schematic. That run
used Magic's extraction with every finger a device of its own, made before
the merged netlists of the electrical characteristics below. Corners are typ (tt, 1.20 V, 27 °C), slow
(ss, 1.08 V, −40 °C) and fast (ff, 1.32 V, 85 °C). Each figure is at 18 dB
in I mode with the bench's loads (1 kΩ source, 100 kΩ and 5 pF on each
output) unless a row says otherwise. Operating points and .ac runs are taken
with the LO static (lo_i low), where the mixer's crossed pair passes DC.

### Reference pin

| iref (operating points) | typ | slow | fast | unit |
|---|---|---|---|---|
| pin voltage at 8 uA | 0.514 | 0.330 | 0.712 | V |
| pin voltage at 10 uA | 0.458 | 0.274 | 0.655 | V |
| pin voltage at 12 uA | 0.403 | 0.220 | 0.602 | V |
| vcm at 8 uA | 0.299 | 0.294 | 0.302 | V |
| vcm at 10 uA | 0.349 | 0.346 | 0.349 | V |
| vcm at 12 uA | 0.398 | 0.396 | 0.396 | V |
| chain DC gain at 8 uA | −7.955 | −8.034 | −7.830 | V/V |
| chain DC gain at 10 uA | −7.963 | −8.040 | −7.843 | V/V |
| chain DC gain at 12 uA | −7.969 | −8.045 | −7.852 | V/V |
| IF gain at 1 MHz, 8 uA | 7.984 | 8.059 | 7.870 | V/V |
| IF gain at 1 MHz, 10 uA | 7.992 | 8.066 | 7.882 | V/V |
| IF gain at 1 MHz, 12 uA | 7.997 | 8.070 | 7.890 | V/V |

The gains move by less than 0.5 % over the tested range, because they are
ratios of resistors. vcm is set by a copy of iref through an rppd resistor
and moves about 25 mV per uA, so the IF source's common mode must follow
vcm.

### Inputs

| input resistance at 1 MHz (.ac, v over i at the pin) | typ | slow | fast | unit |
|---|---|---|---|---|
| inp, inn at 18 dB | 9.08 | 9.98 | 8.29 | kΩ |
| inp, inn at 0 dB | 9.01 | 9.91 | 8.20 | kΩ |

The input resistance is the rppd input resistor and, at its far end, the
test mode's series switch to ota_if's virtual ground. It sets every gain with the
source resistance, so a source other than 1 kΩ per side changes the gain
by the ratio (1 kΩ + R_in) / (R_source + R_in), and the input resistance
follows the rppd sheet resistance over the corners.

### Outputs

| output (operating points and DC sweep, LO static) | typ | slow | fast | unit |
|---|---|---|---|---|
| output common mode less vcm, 100 kΩ loads | −2.2 | −1.8 | −3.4 | mV |
| output common mode less vcm, 10 kΩ loads | −3.5 | −2.7 | −8.2 | mV |
| DC gain change with 10 kΩ in place of 100 kΩ loads | −0.54 | −0.39 | −2.95 | % |
| differential output at 1 % compression of the lowpass | > ±0.66 | > ±0.67 | ±0.64 | V |
| pins at that point (low, high) | | | 0.03, 0.67 | V |
| differential output at 1 % compression of the chain | ±0.55 | ±0.58 | ±0.49 | V |
| lowpass time constant (.ac, pins over the mixer outputs) | 16.0 | 25.6 | 9.46 | us |

Full scale is about ±204 mV at the pins. The lowpass stays within 1 % to
±0.64 V at fast, three times full scale, and at typ and slow up to the
largest output of the sweep (0.66 and 0.67 V, 0.94 and 0.86 %). With the
LO static the chain's DC transfer compresses by 1 % earlier, at 0.49 to
0.58 V, in ota_if. With the LO running, ota_if carries the peak of the IF, π/2 times
the DC output that it gives, so in operation the IF amplifier limits
first. A fourfold overload reads 2.8 times full scale (see Mode changes and
abnormal inputs). The output common-mode loop holds the outputs within
8.2 mV of vcm even with 10 kΩ to ground on each, but such a load lowers
the DC gain by up to 3 % at fast, so the gains above hold for loads of
100 kΩ or more, such as an ADC's buffer.

### Common-mode reference

| vcm (operating points) | −40 °C | 27 °C | 85 °C | unit |
|---|---|---|---|---|
| tt, 1.20 V, typical resistors and capacitors | 0.330 | 0.349 | 0.368 | V |
| ss, 1.08 V, worst-case resistors and capacitors | 0.346 | 0.366 | 0.385 | V |
| ff, 1.32 V, best-case resistors and capacitors | 0.311 | 0.330 | 0.349 | V |

| output common mode less vcm, 100 kΩ loads | −40 °C | 27 °C | 85 °C | unit |
|---|---|---|---|---|
| tt, 1.20 V | −1.7 | −2.2 | −2.9 | mV |
| ss, 1.08 V | −1.8 | −2.3 | −2.9 | mV |
| ff, 1.32 V | −1.9 | −2.4 | −3.4 | mV |

vcm rises about 0.30 mV/°C. Over process, supply and temperature it spans
0.311 to 0.385 V, and the output common mode stays within 3.4 mV of it.

### Supply

| supply power at full scale (power bench, 2 us transient, LO running) | typ | slow | fast | unit |
|---|---|---|---|---|
| power, reference current included | 0.757 | 0.666 | 0.849 | mW |

The power row of the electrical characteristics is gated at typ alone; the
slow and fast figures are recorded by `make interface`.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | −40 to 85 °C |
| reference current | 10 uA drawn out of iref by an external sink (the test mode's injection window holds at 10 uA), 8 to 12 uA tested |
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

Every table of figures in this datasheet is generated by
scripts/datasheet.tcl from @run, and every plot by doc/plots.gp from the files
that the same run's benches left. Corners are typ (tt, 1.20 V,
27 °C), slow (ss, 1.08 V, −40 °C, resistors and capacitors worst case) and
fast (ff, 1.32 V, 85 °C, best case). Min and max are over the three corners.
In the chain's figures ota_lp and the mixer are simulated from their
extracted layouts (capacitance only, each transistor's fingers merged into
one device by scripts/merge_extraction.tcl) and every other cell from its
schematic with estimated wire loads. The offset is the mean ± 3σ of 30 fixed-seed
mismatch samples at typ.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
@row noaquad offset | input-referred offset at 18 dB, mean ± 3σ | ±3 | mV | transistors, core extracted
@row noaquad gain_step | gain step error, worst of 6, 12, 18 dB | 0.5 | dB | transistors, core extracted
@row noaquad phase_spread | phase spread at 1 MHz over the four codes | 5 | deg | transistors, core extracted
@row noaquad linearity | nonlinearity, 2 to 40 mV at 18 dB | 1 | % FS | transistors, core extracted
@row noaquad linearity_0db | nonlinearity, 16 to 320 mV at 0 dB | 0.2 | % FS | transistors, core extracted
@row noaquad settling | error 150 us after a 20 to 40 mV step, input at 0° | 1 | % | transistors, core extracted
@row noaquad settling_45 | error 150 us after a 20 to 40 mV step, input at 45° | 1 | % | transistors, core extracted
@row noaquad power | supply power at full scale | 1.6 | mW | transistors, core extracted
@row noaquad detect | residual of the joint I and Q cosine fit | 1 | % FS | transistors, core extracted
@row noaquad detect_typ | settled pins against the mixer average | 1 | % FS | transistors, core extracted
@row noaquad if_margin | IF loop phase margin, worst code | ≥ 45 | deg | transistors, core extracted
@row noaquad if_cm_margin | IF common-mode loop phase margin | ≥ 45 | deg | transistors, core extracted
@row noaquad lp_margin | lowpass loop phase margin | ≥ 45 | deg | transistors, core extracted
@row noaquad lp_cm_margin | lowpass common-mode loop phase margin | ≥ 45 | deg | transistors, core extracted
@row noaquad if_cmfb_gain | DC loop gain of ota_if's common-mode feedback, lowest code | ≥ 30 | | transistors, core extracted
@row noaquad lp_cmfb_gain | DC loop gain of ota_lp's common-mode feedback | ≥ 30 | | transistors, core extracted
@row noaquad startup | start-up, common modes settled after the supply ramp | 20 | us | transistors, core extracted
@row noaquad startup_unloaded | the same without the 100 kΩ loads | 20 | us | transistors, core extracted
@row noaquad lp_cm_loaded | output common mode less vcm, 100 kΩ and 5 pF loads | ±10 | mV | transistors, core extracted
@row noaquad lp_cm_unloaded | output common mode less vcm, 5 pF load alone | ±10 | mV | transistors, core extracted
@row noaquad noise | input-referred noise in the filter band (estimate) | 15 | uVrms | transistors, core extracted
@row noaquad ripple | 1 and 2 MHz ripple at 40 mV | 5 | mV p-p | transistors, core extracted
@row ota_lp offset | ota_lp input-referred offset in its lowpass loop, mean ± 3σ | ±3 | mV | extracted
@row mixer injection | mixer DC output from charge injection, referred to the input, mean ± 3σ | ±300 | uV | extracted

The noise and ripple figures are stretch targets. The noise figure is an
estimate from .noise with the LO static, because ngspice has no periodic
noise analysis. The IF amplifier's baseband share is taken out and its
density at the LO's odd harmonics is folded back in.

![gain and phase of the IF amplifier at typ](images/gain.png)

Gain and phase of the IF amplifier at each code, typ.

![loop gains at typ](images/loops.png)

Differential loop gains of ota_if at each code and of the lowpass, typ.

![noise density at typ, slow and fast](images/noise.png)

Input-referred noise density at typ, slow and fast.

![step response at typ, slow and fast](images/step.png)

Output over each LO cycle after the 20 to 40 mV step, typ, slow and fast.

![DC output against amplitude at typ, slow and fast](images/amplitude.png)

DC output against amplitude at 18 dB, transistors at typ, slow and fast, model at typ.

## DC output against phase

![DC output against phase at typ](images/phase.png)

The points are the transistor chain at 40 mV and 18 dB (the model bench's
twelve phases in each mode at typ), the lines the real-number model with the
parameters that the same bench took from block simulations at typ.

## Mode changes and abnormal inputs

The figures below come from `make interface` (benches interface_modes and
interface_abnormal, doc/runs/interface.log), with ota_lp and the mixer
extracted (every finger a device of its own) and every other cell from its
schematic.

The lowpass alone sets how long the pins take to follow a change. The IF
side (ota_if, the mixer and the LO driver) settles within a cycle or two of
the LO, after which the mixer output, averaged over one LO cycle, stands at
its new value, and the pins approach it as a first-order lowpass with time
constant τ. The pins come within 1 % of a new value a time
τ·ln(100·|Δ|/|v_new|) after the mixer average settles, where Δ is the step
of the mixer average and v_new its new value.

In the run, the chain carries 40 mV at 18 dB from the start of each
transient. The mixer-output average is taken over each 1 us LO cycle, and
τ comes from an .ac run of the same bench (pins over the mixer outputs at
10 Hz and 10 kHz), which agrees within 0.1 % with the model bench's τ in
doc/runs/model-parameters.txt. The
pins' times are computed from these, counted from the change and including
the cycles that the mixer average takes. They are not read from a
transient of the pins.

| gain code 00 to 11 at 2 us, input at 0° | typ | slow | fast | unit |
|---|---|---|---|---|
| mixer average before, code 00 | −25.1 | −25.4 | −24.6 | mV |
| mixer average after, code 11 | −202.9 | −204.8 | −200.0 | mV |
| first LO cycle after the change, from the new value | −1.68 | −1.91 | −1.55 | % |
| second LO cycle after the change | −0.024 | −0.026 | −0.023 | % |
| LO cycles until within 1 % | 1 | 1 | 1 | |
| pins within 1 % of the new value (computed) | 73 | 116 | 43 | us |

| iq 0 to 1 at 2 us, input at 45°, code 11 | typ | slow | fast | unit |
|---|---|---|---|---|
| mixer average before, I mode | −149.4 | −150.4 | −147.2 | mV |
| mixer average after, Q mode | −137.5 | −139.2 | −135.6 | mV |
| first LO cycle after the change, from the new value | +0.39 | +0.37 | +0.36 | % |
| LO cycles until within 1 % | 0 | 0 | 0 | |
| pins within 1 % of the new value (computed) | 35 | 53 | 20 | us |

A gain change needs the full lowpass settling of a step of 7/8 of the new
value, about 4.5 τ. An I/Q change at 45° moves the reading by less than a
tenth, so the pins settle in about 2.2 τ. The gain-code and I/Q pins may be
changed at any time and need no reset. The LO must keep running.

### Overload

The input is 160 mV peak differential (four times full scale at 18 dB) from
the start of the run to 5.75 us, and 40 mV after. During the overload
ota_if limits, and the mixer average reaches 2.75 to 2.81 times its normal
value in place of 4.

| overload, 160 mV for 5.75 us, then 40 mV, input at 0°, code 11 | typ | slow | fast | unit |
|---|---|---|---|---|
| mixer average during the overload | −568 | −576 | −550 | mV |
| normal mixer average at 40 mV | −202.9 | −204.8 | −200.0 | mV |
| first LO cycle after the overload, from the normal value | +0.28 | +0.32 | +0.25 | % |
| LO cycles until within 1 % of the normal value | 0 | 0 | 0 | |
| pins within 1 % of the normal value (computed) | 64 | 92 | 41 | us |

The IF side recovers within the first LO cycle after the overload ends. The
pins' time is computed for an overload that starts from the normal state:
the lowpass gathers (v_over − v_normal)·(1 − e^(−5.75 us/τ)) and then decays
with τ. A longer overload can take the pins to at most 2.8 times full scale,
within the lowpass's 1 % range, and they then need about 5.2 τ.

### Stopped LO

With the LO stopped, the mixer no longer chops, so the IF reaches the
lowpass at 1 MHz, where the lowpass removes it, and the pins read no
amplitude. They read the output offset plus ota_if's own offset times the
IF gain, which the running LO would have chopped away, and a small 1 MHz
ripple.

| lo_i held, I mode, 40 mV input (operating point and .ac) | typ | slow | fast | unit |
|---|---|---|---|---|
| pins, differential, lo_i held high | 0.0003 | 0.0004 | 0.0002 | mV |
| pins, differential, lo_i held low | 0.0003 | 0.0004 | 0.0002 | mV |
| output common mode less vcm, either level | −2.2 | −1.8 | −3.4 | mV |
| 1 MHz ripple at the pins, peak, either level | 1.35 | 0.56 | 3.30 | mV |

The figures are without mismatch, so the reading is near zero. A stopped LO
is told from a zero input by the test mode's DC step, which reads about
±160 mV with the LO held and near zero with it running.

### Missing reference

With the sink at 10 nA in place of 10 uA, the bias cell starves every
copy. The chain draws almost no current, vcm and both outputs fall close to
vss, and the pins read no signal.

| sink at 10 nA, LO static (operating point) | typ | slow | fast | unit |
|---|---|---|---|---|
| supply current | 0.75 | 0.66 | 2.10 | uA |
| outp and outn | 10 | 8 | 11 | mV |
| vcm | 69 | 63 | 55 | mV |
| iref pin | 0.97 | 0.74 | 1.20 | V |

A reading with both outputs near vss and vcm below 0.1 V means that the
reference is missing. With the reference present the supply current at
rest, LO static, is 631 uA at typ, 617 uA at slow and 643 uA at fast
(interface_dc).

## Test mode

The test pins disconnect inp and inn and drive the IF amplifier from an
internal source, so that a tester can check the part without an IF signal.
The source is a pair of 1 kΩ rppd resistors from vcm carrying 10 uA copies
of iref, which gives 20 mV differential behind 1 kΩ per side. It follows iref
and the rppd sheet resistance, not vdd. In normal operation two series
switches connect the pins, and their on-resistance is taken out of the input
resistors.

| tshort | tinj | state | at the IF amplifier's inputs |
|---|---|---|---|
| 0 | 0 | normal | inp, inn |
| 1 | 0 | offset read | vcm through 1 kΩ on each side |
| 1 | 1 | DC step | +20 mV differential around vcm |
| 0 | 1 | injection | ±20 mV, positive while the LO selected by tq is high (tq = 0: lo_i, tq = 1: lo_q) |

The readings are taken at the output pins at 18 dB. The offset read gives
the chain's offset. The DC step reads near zero with the LO running, in I and
in Q mode, and about ±159 mV when the selected LO is held, because the mixer
then passes the step as DC. The injection reads about 8 × 20 mV, less 3 %
for the IF amplifier's lag on the square wave's harmonics, when iq selects
the same LO as tq, and near zero in quadrature.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
@row noaquad test_offset | offset read less the input-referred offset, each of 30 samples | ±0.3 | mV | transistors, core extracted
@row noaquad test_dcstep_live_i | DC step with the LO running, I mode | ±8 | mV | transistors, core extracted
@row noaquad test_dcstep_live_q | DC step with the LO running, Q mode | ±8 | mV | transistors, core extracted
@row noaquad test_dcstep_held_i | DC step with lo_i held, against 20 mV times the DC gain | ±15 | % | transistors, core extracted
@row noaquad test_dcstep_held_q | DC step with lo_q held, against 20 mV times the DC gain | ±15 | % | transistors, core extracted
@row noaquad test_inject_i | I injection against 20 mV times the square-wave response | ±15 | % | transistors, core extracted
@row noaquad test_inject_q | Q injection against 20 mV times the square-wave response | ±15 | % | transistors, core extracted
@row noaquad test_inject_quad | Q injection read in I mode, of the full reading | 10 | % | transistors, core extracted

| reading (transistors, core extracted) | typ | slow | fast | unit |
|---|---|---|---|---|
@param test_inject i_mv | I injection | mV | 1
@param test_inject q_mv | Q injection | mV | 1
@param test_inject quad_mv | Q injection read in I mode | mV | 1
@param test_inject expected_mv | expected injection reading | mV | 1
@param test_dcstep held_i_mv | DC step, lo_i held high | mV | 1

The injection and held readings move with the rppd sheet resistance, about
8 % high at slow and low at fast. At typ the supply moves them by 0.3 %
between 1.08 and 1.32 V (`make testmode-supply`).

## Offset trim

The offset row is met without trim. The trim nulls what is left, in
production, under the test mode's offset read: with tshort high the
sequencer searches a code for trimdac with the comparator cmp and holds it
on trim7 … trim0. trimdac steers a binary-weighted current between ota_lp's
first-stage nodes, inside the lowpass loop, so every source of offset ahead
of them is trimmed alike, and it sinks half of its current back out of each
node so that the output common mode does not move with the code
(doc/trimdac.md). cmp sits on outp and outn behind input switches that cross
them when cswap is high (doc/cmp.md).

| signal | function |
|---|---|
| trim7 … trim0 | the held code, sign and magnitude; all low is no trim |
| cen | the decision is taken on the first rising edge of lo_i after cen rises (the first falling edge with cswap high) and held on dec until cen falls; cen must stay low at least 20 ns between decisions |
| cswap | crosses the comparator's inputs; changed only while cen is low |
| dec | 1 when outp − outn is above the comparator's threshold (below minus it with cswap high) |

One search is two successive approximations of eight decisions each, the
first with cswap low and the second with cswap high. Each ends next to the
code where outp − outn equals the comparator's threshold, +V_c and −V_c, and
the code kept is their mean rounded half up, so V_c cancels. Strobing the
crossed search half an LO period after the straight one cancels the ripple
that the chopped IF offset leaves at the pins. Each decision waits for the
lowpass to settle the move to a quarter step: the first of each search 200 us,
the later ones 140 down to 20 us. The search takes 1.584 ms at a 1 MHz tester
clock (Sequencer). A stored code can be written back with trim_load.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
@row noaquad dac_step | trim DAC step, referred to the input | 0.1 | mV | transistors, core extracted
@row noaquad dac_range | trim range referred to the input, the smaller end | ≥ 4 | mV | transistors, core extracted
@row noaquad dac_inl | trim nonlinearity over any 20 mV span at the pins | ±0.25 | step | transistors, core extracted
@row noaquad dac_cm | output common mode less vcm at trim codes 0 and ±127 | ±10 | mV | transistors, core extracted
@row noaquad cmp_offset | comparator threshold in outp − outn, mean ± 3σ | ±5 | mV | transistors
@row noaquad cmp_swap | crossed threshold plus straight, each of 30 samples | ±0.1 | mV | transistors
@row noaquad cmp_noise | comparator input noise (estimate) | 0.1 | mV rms | transistors
@row noaquad cmp_sequence | strobe edge, hold and reset through a sequence of cen: misses | 0 | | transistors
@row noaquad trim_residual | offset after the trim search, referred to the input, mean ± 3σ | ±0.1 | mV | model search, transistors

The comparator's decision time is a row at slow alone, where its latch and
the dec driver are slowest: 0.25 mV beyond its threshold it decided 63.5 ns
after the strobe edge against a limit of 100 ns (row cmp_decision, schematic,
in the CI run of b367e08).

The residual comes from the trim bench, one run for each of 30 mismatch
samples at typ. On each sample the transistor chain gives the DAC's bits
(each alone, and the top bit in both signs), the comparator's threshold (where its preamplifier's output
crosses zero, so without the latch's own offset), its noise (the estimate of
cmp_noise) and the ripple of the offset read at both strobe phases. The
sequencer's RTL then searches in Icarus against the model with those
parameters and seeded comparator noise, and the code it keeps is applied to
the same sample's transistor chain, whose offset is read as the offset row
reads it. The search itself on transistors, with the sequencer in d_cosim,
and the drift of a code found at typ to slow and fast are recorded in
doc/runs/trim-cosim.log and doc/runs/trim-drift.log.

## Sequencer

rtl/noaquad_sequencer.sv steps the test pins for a tester and searches the
offset trim code. It is synthesisable SystemVerilog on the tester clock with
an asynchronous, active-low reset, and every output comes from a flip-flop,
so the test pins never glitch.

| port | direction | function |
|---|---|---|
| clk | in | tester clock, rising edge |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a sequence while busy is low |
| trim_start | in | starts the offset trim search while busy and start are low |
| trim_load | in | writes trim_in to the trim pins while busy, start and trim_start are low |
| trim_in[7:0] | in | a stored trim code, sign and magnitude |
| dec | in | from the pin of the same name, through a two-flip-flop synchroniser |
| tshort, tinj, tq, iq | out | to the pins of the same names |
| busy | out | high from start or trim_start until the sequence or search ends |
| done | out | high after the last sample or the search until the next start |
| sample | out | high for one clock at the end of each step's settling |
| trim[7:0], cen, cswap | out | to the pins trim7 to trim0, cen and cswap |

| step | tshort | tinj | tq | iq | a good part reads | window |
|---|---|---|---|---|---|---|
| offset read | 1 | 0 | 0 | 0 | its output offset | ±15.3 mV |
| DC step, I | 1 | 1 | 0 | 0 | near zero | ±40 mV |
| DC step, Q | 1 | 1 | 0 | 1 | near zero | ±40 mV |
| I injection | 0 | 1 | 0 | 0 | about 154 mV | +125 to +185 mV after the offset read |
| Q injection | 0 | 1 | 1 | 1 | about 154 mV | +125 to +185 mV after the offset read |
| Q injection, I read | 0 | 1 | 1 | 0 | near zero | ±40 mV |

The offset window is the 3 mV input-referred limit times (2/π)·8, and the
±40 mV windows are a quarter of the 160 mV that a held LO or a full injection
reads. The injection reading is proportional to iref, so the injection
window holds with iref at 10 uA. The injection window follows the reference's
rppd. It was set at commit 1213318 from test_inject readings over corners
and mismatch (doc/sequencer.md), and the test mode table above gives the
readings of this datasheet's run.

The settle count is ceil(CLOCK_HZ × SETTLE_US / 10⁶) clocks. With the
defaults (CLOCK_HZ = 1 MHz, SETTLE_US = 200) each step lasts 201 clocks and
the sequence 1.206 ms. SETTLE_US may not be set below 180 us, seven lowpass
time constants at slow. The sample rises one settle count after a step's
pins change, and the edge that ends it applies the next step's pins. The
clock may run up to 100 MHz with the count set to match.

The trim search runs in the offset read (tshort high) as two successive
approximations of eight decisions each on the code from −127 to +127, the
first with cswap low and its decisions on lo_i's rising edges, the second
with cswap high and on its falling edges. Each ends on the highest code below
its crossing (+V_c and −V_c), and the pins then hold the mean of the two ends
rounded half up. The first decision of each search waits the settle count,
each later one 140 down to 20 us after its move, and each decision holds cen
high for at least 1.2 us before dec is read. The search takes 1.584 ms at a
1 MHz clock, and every later sequence runs with the code held
(doc/sequencer.md).

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
@row noaquad sequencer | self-checking testbench failures, around the model | 0 | | model
@row noaquad sequencer_reset | outputs unknown after reset, Icarus | 0 | | logic
@row noaquad cosim_offset | co-simulation, offset read: misses | 0 | | logic and transistors, core extracted
@row noaquad cosim_dc_i | co-simulation, DC step I: misses | 0 | | logic and transistors, core extracted
@row noaquad cosim_dc_q | co-simulation, DC step Q: misses | 0 | | logic and transistors, core extracted
@row noaquad cosim_inject_q | co-simulation, Q injection: misses | 0 | | logic and transistors, core extracted
@row noaquad flow_violations | routing violations | 0 | | OpenROAD flow
@row noaquad flow_unconstrained | unconstrained endpoints | 0 | | OpenROAD flow
@row noaquad flow_setup_slow | setup slack at slow, 10 ns clock, 5 % derate | ≥ 0 | ns | OpenROAD flow
@row noaquad flow_hold_slow | hold slack at slow | ≥ 0 | ns | OpenROAD flow
@row noaquad flow_setup_fast | setup slack at fast | ≥ 0 | ns | OpenROAD flow
@row noaquad flow_hold_fast | hold slack at fast | ≥ 0 | ns | OpenROAD flow

In the co-simulation the sequencer runs in Icarus under ngspice's d_cosim
and drives the transistor chain through its pins, one run per sample from a
chosen first step, with the settle count as built. The offset read and the
two DC steps read what an idle chain reads, so the Q injection (about
154 mV) is co-simulated too: only a chain that receives tinj, tq and iq
reads it. The DC step in I and the Q injection integrate by the trapezoidal
rule (doc/notes/cosim-time-step.md, doc/notes/cosim-inject-time-step.md).
The flow takes the
sequencer through the kit's stock OpenROAD flow at slow (1.08 V, 125 °C) and
fast (1.32 V, −40 °C) with the platform's Liberty files, and gives 596 cells
(57 flip-flops) on a 193.28 × 193.28 um die.

## Model

model/noaquad_model.sv is a real-number SystemVerilog model of the chain. It
computes the mixer output averaged over whole LO cycles and carries it to the
output through a first-order lowpass:

    τ · dv_out/dt = G · ⟨v_mix⟩ + v_out,0 − v_out
    ⟨v_mix⟩ = (2/π) · g · A · cos(φ − θ)   (I mode)
    ⟨v_mix⟩ = (2/π) · g · A · sin(φ − θ)   (Q mode)

with g and θ for the selected gain code. The model reads the LO pins as
logic, so a held LO reads as in the test-mode table above. Its ports are amp
and phase (real), lo_i, lo_q, iq, g1, g0, tshort, tinj, tq (logic) and vout
(real, outp − outn). The model bench takes its parameters from block
simulations at each corner and compares the model with the transistor chain
at twelve phases in I and in Q mode.

| parameter (model bench, block simulations) | typ | slow | fast | unit |
|---|---|---|---|---|
@param model gain0 | g, code 00 | V/V | 1
@param model gain1 | g, code 01 | V/V | 1
@param model gain2 | g, code 10 | V/V | 1
@param model gain3 | g, code 11 | V/V | 1
@param model theta0_deg | θ, code 00 | deg | 1
@param model theta1_deg | θ, code 01 | deg | 1
@param model theta2_deg | θ, code 10 | deg | 1
@param model theta3_deg | θ, code 11 | deg | 1
@param model lp_gain | G | V/V | 1
@param model v_out0_mv | v_out,0 | mV | 1
@param model tau_us | τ | us | 1
@param model k_inj | square-wave reading against an ideal amplifier | | 1

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
@row noaquad model | model against the transistors, DC output against phase | 2 | % FS | model and transistors, core extracted
@row noaquad model_testmode | model against the transistors in the test mode | 2 | % FS | model and transistors, core extracted

The model is used as any SystemVerilog module in Icarus 13 (iverilog
-g2012), with the parameters of the wanted corner set on the instance or with
-P. Amplitude and phase are those of the source behind its 1 kΩ, as for the
transistors, and the LO pins must toggle at 1 MHz for the cosine law to hold.

The model has no delay in the LO path. Most of its difference from the
transistors is the chain's phase, which sits a few tenths of a degree below
the IF amplifier's θ. doc/model.md describes the parameters, the testbench
and the bench.

## Layout

ota_lp with its CMFB (154.2 × 181.6 um) and the mixer quad (20.8 × 12.8 um)
are drawn by Magic Tcl scripts (layout/ota_lp.tcl, layout/mixer.tcl). The
input pair of ota_lp and its loads are each placed in two rows in common
centroid with end dummies, and the mixer's gates are two mirrored rows with
equal LO risers.
Both pass the kit's DRC and LVS and are extracted with capacitance only.

![ota_lp](images/ota_lp.png)

![mixer](images/mixer.png)
