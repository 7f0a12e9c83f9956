# ripple over 5 mV p-p at fast

At a quadrature input the mixer output steps by twice the IF amplitude at every LO edge, and the first-order lowpass passes about G fc/f of those steps at 1 and 2 MHz. At fast, where rhigh and cap_cmim are at their low end and fc is near 17 kHz, the stretch row read 5.81 mV p-p against 5 mV (3.36 at typ, 2.05 at slow).

R1 is now drawn as two halves with 0.37 pF across the two midpoints. The capacitor and the halves in parallel (0.4 Mohm) form a real pole ahead of the summing nodes, which removes most of the LO-rate steps before they reach ota_lp. The ripple now reads 0.72, 0.32 and 1.77 mV p-p at typ, slow and fast, and every other row stays within its limit at every corner.

## Attempts

Each change to spice/lpf.spice was simulated in a copy of the tree that differed from it in that file alone, with the cells as they stood before merge commit c4baf4a (all schematic, ota_lp before its output stage was resized), by `signoff sim signoff/noaquad.toml ripple|settling|noise --corner X`. All figures come from the schematic. Settling ran with the 10 ns step of doc/notes/averaging-time-step.md, and the first row's settling figure at typ comes from `make timestep` on those cells. Its slow and fast figures were not rerun at 10 ns.

| lowpass | ripple typ, slow, fast (mV p-p) | settling typ, slow, fast (%) | noise typ, slow, fast (uVrms) |
|---|---|---|---|
| as before (R1 one unit, G = 1) | 3.36, 2.05, 5.81 | 0.097, not run, not run | 12.06, 9.87, 14.38 |
| A: R1 of 1.25 units, G = 0.8 | 2.70, 1.64, 4.66 | 0.093, no figure, 0.103 | 13.72, 11.28, **16.23** |
| B: 20 pF across the summing nodes | 1.14, 0.73, 1.87 | 0.097, 0.233, 0.133 | 13.68, 11.32, **16.14** |
| C: R1 in halves, 0.37 pF across the midpoints | 0.80, 0.35, 2.01 | 0.097, 0.243, 0.137 | 12.06, 9.87, 14.38 |

The effect on the band was read from the lowpass transfer of the noise bench (noise_transfer.txt), as the ratio of each attempt's magnitude to the original one.

**A, G below 1.** R1 was lengthened to 676 um, so G = -0.8 while fc = 1/(2 pi R2 C) stays where it was. The ripple scales with 1/(R1 C) and fell by the expected fifth. The transfer keeps its shape (the ratio stays 0.801 from 1 Hz to 2 MHz), but K falls to 4.05 V/V, so every noise source after the mixer counts 1.25 times more at the input, and the noise estimate at fast rose over its 15 uVrms limit. At slow the settling bench gave no usable figure, because one of its lowpass operating points did not converge and ngspice fell back to a transient operating point. Rejected for noise.

**B, capacitor across the summing nodes.** A 20 pF cap_cmim between sump and sumn (40 pF a side for a differential signal) takes part of the R1 current where ota_lp's gain no longer holds the summing nodes, which puts a closed-loop pole below 1 MHz (ratio 0.60 at 1 MHz at every corner). In the band the transfer stays first order (ratio 0.999 to 1.001 at 10 kHz). At 10 kHz, however, the capacitor is about 400 kohm, a quarter of R1, so ota_lp's noise gain doubles in the band and the noise estimate at fast rose over its limit. Rejected for noise.

**C, R1 split with a capacitor across the midpoints.** The pole sits at 0.48 MHz at typ, 0.30 MHz at slow and 0.80 MHz at fast (from the ratios 0.43, 0.29 and 0.62 at 1 MHz, taken as one real pole). Through 10 kHz it adds at most 1.9 degrees of lag and 0.005 dB (slow), and 1.2 degrees and 0.002 dB at typ. So the in-band transfer stays first order to that accuracy, and above the pole it falls at 40 dB per decade. The DC gain moved by 0.02 %, because two halves do not have exactly the resistance of one unit, and noise and settling did not move. A differential capacitor was chosen over two capacitors to ground because it needs a quarter of the area for the same differential pole and takes no ground noise. Kept.

A capacitor across the mixer outputs was judged and not tried. Those nodes are driven through the mixer switches (0.8 to 2.6 kohm at slow) and ota_if, so a pole at 1 MHz needs about 80 pF a side, and ota_if would have to recharge it by up to 0.3 V through the switches at every LO edge.

## Rows with attempt C in the present tree

After the merge that resized the ota_lp output stage and moved the gain decoder into a cell of its own, the rows below were rerun with attempt C at every corner by `signoff sim signoff/noaquad.toml BENCH --corner X` (schematic cells with the extracted mixer, as the configuration sets). The benches that take G from benches/lowpass_dc.spice ran with its operating-point fix (doc/notes/lowpass-op-fallback.md), and their typ figures come from `make timestep`. Power and start-up were not rerun.

| row | typ | slow | fast |
|---|---|---|---|
| ripple (mV p-p, limit 5) | 0.725 | 0.325 | 1.769 |
| settling (%, limit 1) | 0.090 | 0.247 | 0.082 |
| noise (uVrms, limit 15) | 12.14 | 9.94 | 14.44 |
| gain_step (dB, limit 0.5) | 0.083 | 0.057 | 0.128 |
| phase_spread (deg, limit 5) | 0.40 | 0.16 | 0.69 |
| linearity (% FS, limit 1) | 0.0074 | 0.0085 | 0.0219 |
| detect (% FS, limit 1) | 0.0125 | 0.0121 | 0.0394 |
| lp_margin (deg, at least 45) | 89.76 | 96.63 | 84.01 |
| lp_cm_margin (deg, at least 45) | 96.89 | 89.15 | 104.3 |

At typ alone, offset reads -1.13 to +1.07 mV (mean and three sigma of 30 samples, limit 3 mV) and detect_typ 0.075 % FS (limit 1), both from `make timestep`.

For comparison, the present tree with R1 in one piece (original lpf.spice, same commands) reads 4.995 mV p-p at fast, so the resized ota_lp alone brought the row to its limit, and the split leaves 3.2 mV of margin for the extracted core. The same tree reads an offset of -1.06 to +1.04 mV at typ against -1.13 to +1.07 mV with the split. The new instances also change the mismatch draws of the sample set, and the two causes were not separated.
