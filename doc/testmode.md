# Test mode

Three static pins, tshort, tinj and tq, let a tester check the chain without
an IF source. The testmode cell sits at the summing nodes of ota_if, between
the input resistors of ifgain and the amplifier. In normal operation two
series switches connect the far end of each input resistor (rinp, rinn) to
its summing node (sump, sumn). In every test state these switches open and
the amplifier is driven from an internal source instead: vcm alone for an
offset read, or a fixed 20 mV differential step, held static or commutated in
the phase of lo_i or lo_q. The readings are taken at outp, outn with the
usual gain code and iq.

## Circuit

The series switches are 20 um NMOS devices, because PMOS halves would be off
at the 0.35 V common mode. Both of their terminals stay within a few
millivolts of the virtual ground, so their on-resistance does not move with
the signal. It is 69 Ω at typ, 170 Ω at slow and 49 Ω at fast, and the 69 Ω
is taken out of Rin in ifgain, so the ladder unit stays 1 kΩ of source plus
9.02 kΩ at typ. The switches are common to all four gain steps, so the step
error and the phase spread do not see them.

The test source is a pair of 1 kΩ rppd resistors from vcm to the nodes tp and
tn. While tinj is high, bias sources 10 uA into tp and sinks 10 uA from tn.
Both currents are copies of iref, so tp and tn sit 10 mV above and below vcm
and no net current is drawn from vcm. Each of tp and tn drives its own input
resistor (RTP, RTN), of the same rppd size as Rin, into the commutator. The
test path is therefore 20 mV differential behind 1 kΩ, Rin and one switch per
side, the same as the source path of normal operation, so the chain's gain is
the same in test. The reference depends on iref and on the rppd sheet
resistance, and not on vdd.

A commutator of four 20 um NMOS switches, the same size as the series
switches, connects the test resistors to the summing nodes straight or
crossed. The cell buffers lo_i and lo_q itself. A complex gate selects lo_i
(tq = 0) or lo_q (tq = 1), and two gates with their own drivers make the
straight and crossed commands, so the pins lo_i and lo_q each see one small
gate. The select is enabled only while tinj is high, so nothing in the cell
switches at the LO rate in normal operation or in the offset read.

Each test pin has a pull-down of its own beside its logic, a 0.15u × 100u
NMOS with its gate at vdd, which draws 0.21 to 0.27 uA from a pin held high
at the three corners (a device-level deck, not kept),
so an open pin reads low. The gain pins g1, g0 (in gain_decoder) and iq (in
lodrv) carry the same pull-down.

| port | direction | function |
|---|---|---|
| rinp, rinn | inout | far ends of the input resistors of ifgain |
| sump, sumn | inout | summing nodes of ota_if |
| lo_i, lo_q | in | LO pins of noaquad |
| tshort, tinj, tq | in | test pins, static, pulled low in the cell |
| vcm | in | common mode from bias |
| ib_injp, ib_injn | in | 10 uA sourced and sunk by bias, drawn only while tinj is high |

The cell is placed inside ifamp, whose ports are `vdd vss inp inn ifp ifn g1
g0 vcm ib lo_i lo_q tshort tinj tq ib_injp ib_injn`. noaquad's ports are
unchanged: `vdd vss inp inn lo_i lo_q iq g1 g0 tshort tinj tq iref outp outn
vcm`. The test pins are driven like the gain pins, rail to rail, and the pin
coding is unchanged.

## States

| tshort | tinj | state | at the amplifier inputs |
|---|---|---|---|
| 0 | 0 | normal | inp, inn through Rin and the series switches |
| 1 | 0 | offset read | vcm through 1 kΩ and Rin on each side |
| 1 | 1 | DC step | +20 mV differential (plus side higher) around vcm |
| 0 | 1 | injection | +20 mV while the selected LO is high, −20 mV while it is low |

tq selects lo_i (0) or lo_q (1) for injection and is ignored in the other
states.

## Expected readings

The readings are at the pins at 18 dB. The chain's DC gain from the input to
the pins is −7.93 at typ, the lowpass alone giving G = −0.994.

| step | pins high | iq | good part reads at typ | it exposes |
|---|---|---|---|---|
| offset read | tshort | 0 | the chain's offset, the same as with the inputs at rest | offset beyond its limit |
| DC step, LO running | tshort, tinj | 0, then 1 | near zero against the offset read | a stopped LO: +158.6 mV with lo_i held high in I mode, −158.6 mV with lo_q held low in Q mode |
| I injection | tinj | 0 | 154.2 mV | gain and sign |
| Q injection | tinj, tq | 1 | 154.2 mV | Q sign, a dead lo_q |
| Q injection read in I mode | tinj, tq | 0 | 4.4 mV, 2.8% of the full reading | quadrature |

A held LO passes the step as DC, 8 × 20 mV at the mixer. With the LO running
the step is chopped and averages out. Injection in phase with the selected LO
would read 8 × 20 mV too if the IF amplifier passed every harmonic of the
square wave. Its lag at the higher harmonics lowers the reading by about 3%
and moves the same amount into the quadrature reading.

The expected injection reading is 20 mV times G times the square-wave
response of the IF amplifier, S = (8/π²) Σ Re(H_k)/k² over the odd harmonics
k = 1 to 99 of 1 MHz. H_k is the amplifier's gain from the differential
source to ifp − ifn in normal operation, taken by .ac in the same run. In
quadrature (tq = 1, iq = 0) the response is −(8/π²) Σ (−1)^((k−1)/2) Im(H_k)/k².
Both sums are measure::square_response in scripts/measure.tcl. The harmonics
above the 99th could add at most 0.4% of the DC gain, and the IF amplifier
cuts them far below that.

Under mismatch a held DC step also carries ota_if's own offset times eight,
which the LO no longer chops. The DC step bench therefore reads each state
against an offset read in the same LO state, and a tester must do the same.

## Figures

The test_inject and test_dcstep figures come from `signoff sim
signoff/noaquad.toml BENCH --corner C`, run for typ, slow and fast one corner
at a time, on the schematics of every cell but ota_lp and the mixer, which
are simulated from their extracted layouts (capacitance only), without
mismatch.

| figure | row limit | typ | slow | fast |
|---|---|---|---|---|
| I injection reading (mV) | | 155.4 | 166.8 | 142.3 |
| Q injection reading, iq = 1 (mV) | | 155.5 | 166.9 | 142.4 |
| Q injection reading, iq = 0 (mV) | | 4.37 | 4.61 | 3.93 |
| expected injection reading (mV) | | 154.1 | 155.6 | 152.0 |
| I injection error (%) | ±15 | 0.86 | 7.23 | −6.33 |
| Q injection error (%) | ±15 | 0.87 | 7.25 | −6.32 |
| quadrature reading (% of full) | 10 | 2.83 | 2.96 | 2.59 |
| DC step, LO running, I mode (mV) | ±8 | 0.006 | 0.021 | −0.012 |
| DC step, LO running, Q mode (mV) | ±8 | 0.022 | 0.030 | 0.015 |
| DC step, lo_i held high (mV) | | 159.81 | 171.47 | 146.28 |
| DC step held, against the chain's DC gain × 20 mV (%) | ±15 | 0.74 | 6.96 | −6.31 |

Across the corners the readings follow the rppd sheet resistance, 10% high
at slow and 10% low at fast, less 1.1% of temperature coefficient, and so run
against the supply, which is lowest at slow. The expected readings use the
nominal 20 mV, so the errors show the same spread. The limit of ±15% leaves
room for the resistor corners, their temperature coefficient and mirror
error, and still catches a lost or doubled gain and a wrong sign. The supply
alone moved the I injection reading by 0.4 mV between 1.08 V and 1.32 V at
tt and 27 °C (`make testmode-supply`, doc/runs/testmode-supply.log), a record
taken before the switches moved to the summing nodes and not repeated since.

The offset read was taken in the offset bench over its 30 mismatch samples at
typ (`signoff sim signoff/noaquad.toml offset --corner typ --samples 30 -j
2`). Referred to the input, it differs from the offset of the same sample by
−0.30 to +0.43 uV, against a limit of ±0.3 mV. The offset row itself read
−0.91 to +0.98 mV (mean ∓ 3σ) in the same run, against ±3 mV.

On the cell before the switches moved, halving the largest time step from
20 ns to 10 ns (`--at max_step=10n`, typ) moved the I injection error from
0.057% to 0.059% and the running DC step in I mode from 0.0046 mV to
0.0052 mV, each far below a tenth of its margin.

Run times on the loaded 8-core machine, one ngspice thread: test_inject 96
to 132 s a corner, test_dcstep 110 to 150 s, and the offset bench with the
offset read about 85 s a sample (1274 s for the 30 samples on two threads).

## Effect in normal operation

With the test pins low the rows of signoff/noaquad.toml read as below,
typ / slow / fast. The first two columns are from the first release, with the
series switches at the pins (`--corner typ,slow,fast --samples 0`). The last
column is from this cell, with the new common-mode feedback of ota_if and the
resized bias, each bench at one corner at a time. All are on the schematics,
with ota_lp and the mixer extracted.

| row | without the test cell | switches at the pins | switches at the summing nodes |
|---|---|---|---|
| gain_step (dB) | 0.083 / 0.057 / 0.128 | 0.083 / 0.056 / 0.128 | 0.084 / 0.062 / 0.128 |
| phase_spread (deg) | 0.40 / 0.16 / 0.69 | 0.40 / 0.17 / 0.69 | 0.40 / 0.17 / 0.69 |
| linearity (% FS) | 0.0074 / 0.0084 / 0.0217 | 0.0122 / 0.0147 / 0.0205 | 0.0054 / 0.0064 / 0.0205 |
| linearity_0db (% FS) | | 0.91 at slow (00eed4e) | 0.0082 / 0.0095 / 0.0227 |
| detect (% FS) | 0.012 / 0.012 / 0.039 | 0.0125 / 0.0102 / 0.0390 | 0.0104 / 0.0081 / 0.0322 |
| if_margin (deg) | 60.5 / 57.1 / 62.3 | 60.5 / 56.9 / 62.3 | 56.9 / 53.3 / 57.9 |
| offset, typ, 30 samples (mV) | −1.10 to +1.03 | −0.95 to +0.82 | −0.91 to +0.98 |
| startup (us) | 0.47 at typ | 0.47 at typ | 0.51 / 1.16 / 0.45 |
| power, typ (mW) | 0.74 | 0.74 | 0.733 |

With the switches at the pins their on-resistance changed with the signal,
most at slow and cold, which compressed large inputs at 0 dB
(doc/notes/testmode-series-switch-compression.md). At the summing nodes it
does not, and the 0 dB linearity row (16 to 320 mV) reads at most 0.023% FS,
with a gain compression at 320 mV of 0.044% at typ, 0.048% at slow and 0.115%
at fast. The Miller capacitors of ota_if's common-mode feedback and the
commutator's capacitance on the summing nodes cost 2 to 4 degrees of
if_margin. The offset samples are not the same draws as before, because every
added instance moves the mismatch draws of the instances after it.
