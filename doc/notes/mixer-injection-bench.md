# mixer charge-injection bench

The injection row of signoff/mixer.toml holds the extracted quad alone with the IF at rest. Its DC output, averaged over four whole LO cycles after two cycles of lead-in, is divided by the chain's gain from its input to the mixer output, (2/π)·8 = 5.09, and held to the 0.3 mV that the offset budget gives charge injection.

## Stimulus and loads

| node | source or load |
|---|---|
| ifp, ifn | vcm (0.35 V) through one side of ota_if's closed-loop output impedance at 18 dB: 82 Ω, then 14.8 uH in parallel with 2.2 kΩ, and 0.45 pF to ground |
| mxp, mxn | the lowpass network of spice/lpf.spice (R1 in two rhigh halves with 0.37 pF across the midpoints) with its summing nodes and outputs at an ideal 0.35 V virtual ground |
| lo, lob | complementary pulses with 2 ns edges through 100 Ω, separated by lodrv's break-before-make gap |

The impedance network was fitted to an .ac run of the ifamp schematic (typical corner, 18 dB, current driven into ifp and out of ifn). It gave 82, 125, 1050, 2190, 1760 and 1105 Ω at 1 kHz, 1, 10, 30, 100 and 300 MHz, and the network gives 82, 127, 910, 1950, 2100 and 1090 Ω.

The gap was read from a transient of the lodrv schematic driving the schematic quad, between the mid-supply crossings of lo and lob, and is alike on both edges: 213 ps at typ, 331 ps at slow and 153 ps at fast. The deck picks it from the corner's supply. With the gap forced to 331 ps at typ (`signoff sim signoff/mixer.toml injection --corner typ --samples 30 --at gap=331p`) the row read −0.397 uV against −0.373 uV.

## Results

Extracted layout, 30 fixed-seed mismatch samples, `signoff sim signoff/mixer.toml injection --corner CORNER --samples 30`. The row's figure is the mean ± 3σ bound farther from zero.

| corner | mean − 3σ (uV) | mean + 3σ (uV) | limit (uV) |
|---|---|---|---|
| typ | −0.373 | +0.281 | ±300 |
| slow | −0.337 | +0.239 | ±300 |
| fast | −0.198 | +0.148 | ±300 |

The figure is about a thousand times below its share of the budget because the quad is voltage mode. Every output is joined to a low-impedance IF output through a closed switch except during the break-before-make gap, so the charge released at an edge flows back into the IF amplifier and leaves only a short spike on mxp and mxn.

## Time step

The transient runs with a 1 ns maximum step. With 0.5 ns (`--at tmax=0.5n`, typ, 30 samples) the row moved from −0.3728 to −0.3708 uV, a change of 0.002 uV against a tenth of the margin, about 30 uV.

The figures above were made with R1 drawn as one rhigh unit. With the bench on the lowpass network, `signoff run signoff/mixer.toml` reads −0.411 to +0.315 uV at typ.
