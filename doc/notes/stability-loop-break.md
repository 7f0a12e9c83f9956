# stability loops broken inside the OTA cells

ota_if and ota_lp each held two 0 V sources (Vprobep, Vproben) between the output stage and the output pins, so that the stability bench could break its loops there. A product cell must hold kit devices only, and a drawn ota_lp could not match a schematic that contains them.

The sources have been taken out of both cells. benches/stability.sp instantiates ota_if and ota_lp directly, wires ifgain, lodrv, the mixer and the lowpass network (R1, R2, C and the summing-node wire loads of lpf) around them, and places its break sources and injection currents between each OTA output pin and its network. Nothing inside either OTA is probed, so an extracted ota_lp can replace the schematic by name.

## Common-mode loops

Each CMFB loop closes inside its cell, because the sense resistors hang on the output pins. A break outside the cell cannot open it. The double injection in common mode at the pins returns only the outer loop through the feedback network, whose gain stays below 0.08 at every corner and code (printed as if_cm_outer_loop_max_codeNN and lp_cm_outer_loop_max), so it has no crossover.

The cm rows are therefore taken from the closed-loop response h from each OTA's vcm pin to its output common mode, read as a unity-feedback loop t = h / (1 - h). The zeros of 1 + t are exactly the closed-loop poles, so the stability verdict is exact, but the margin belongs to that equivalent loop and not to a particular break. Against the in-cell break it reads 6 to 13 degrees lower for ota_if at every corner, within 0.5 degrees for the first ota_lp, and 1.4 to 3.1 degrees lower for the resized one. The difference comes from the two CMFB inputs, which do not carry the same gain (for ota_if at 1 kHz and typ, the in-cell break gave a loop gain of 3.81 and the vcm response gives 4.37), and with so little loop gain the closed-loop form is sensitive to it.

## Margins before and after

The figures before come from the deck of commit 441918f with the probes in the cells, and those after from the new deck on the same cells (commit 7dc44d9), where the probes were still in the cells but no longer used. Both are from the schematic, run by `signoff sim signoff/noaquad.toml stability --corner X` at each corner. Margins are in degrees, and the IF figures are the worst of the four gain codes.

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| if_margin_deg | 60.26 | 60.26 | 56.86 | 56.86 | 62.04 | 62.04 |
| if_cm_margin_deg | 90.47 | 83.02 | 93.47 | 84.98 | 86.96 | 80.94 |
| lp_margin_deg | 76.1 | 76.1 | 83.64 | 83.64 | 69.62 | 69.62 |
| lp_cm_margin_deg | 107.2 | 107.3 | 103.7 | 103.2 | 111.5 | 111.5 |
| if_open_loop_db | 55.09 | 55.09 | 57.22 | 57.22 | 51.32 | 51.32 |

The differential margins agree at every code to the 0.01 degrees printed. The IF common-mode margins by code (00, 01, 10, 11) are:

| corner | before | after |
|---|---|---|
| typ | 96.35, 94.03, 92.09, 90.47 | 85.18, 84.30, 83.46, 83.02 |
| slow | 98.80, 96.89, 95.28, 93.47 | 85.69, 85.52, 85.21, 84.98 |
| fast | 93.98, 91.11, 88.73, 86.96 | 84.58, 83.07, 81.73, 80.94 |

## Present tree

With the probes removed, the ota_lp output stage resized and R1 split (doc/notes/ripple-fast-attempts.md), the same command gives the figures below (schematic cells with the extracted mixer, as the configuration sets).

| figure | typ | slow | fast |
|---|---|---|---|
| if_margin_deg | 60.51 | 57.10 | 62.32 |
| if_cm_margin_deg | 83.25 | 85.23 | 81.16 |
| lp_margin_deg | 89.76 | 96.63 | 84.01 |
| lp_cm_margin_deg | 96.89 | 89.15 | 104.3 |
| if_open_loop_db | 55.09 | 57.22 | 51.32 |

To check the cm figures on these cells, the probes were put back into a scratch copy of both netlists and the previous deck was run on it (not kept). It gave the same differential margins to 0.01 degrees, and the common-mode margins below.

| figure | typ | slow | fast |
|---|---|---|---|
| if_cm_margin_deg, in-cell break | 90.69 | 93.70 | 87.17 |
| lp_cm_margin_deg, in-cell break | 98.74 | 92.28 | 105.7 |
