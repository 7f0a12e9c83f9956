# ota_lp with its CMFB on the first stage

ota_lp's common-mode feedback now sets the gate of the first-stage loads. The sense resistors RSP, RSN still average the outputs on cms, and the CMFB pair compares cms with vcm. Its sense side MC2 drains into the diode MD2, which the loads M3, M4 mirror 1:1, and its vcm side MC1 drains into the dummy diode MD1. A rise of the output common mode takes current from MD2 and the loads, lifts ap and an, and lets M5, M6 sink more. The loop runs through both stages, and the Miller capacitors, which act on each half, compensate it as they do the differential loop.

The sinks M9, M10 and the first stage's own common-mode sense (R3, R4 with CFP, CFN) are gone. M5, M6 no longer mirror the loads, so the loads could move to a low gm/id at a length of their own. The first-stage nodes keep the names ap and an.

## Sizes

| device | before | after | reason |
|---|---|---|---|
| M1, M2 | 40u/1u | 120u/1.5u | W/L 80 (gm/id 22) and 180 um2, 0.23 mV sigma; L = 1.5 um halves the length-mismatch term |
| M3, M4 | 18u/3u, gate from R3, R4 | 16u/8u, gate cmn | gm/id 10, half the pair's, and 128 um2, so their mismatch adds 0.23 mV |
| MT, MCT | 32u/0.5u, 16u/0.5u | 64u/1u each | equal tails, so MD2 carries what each load must; L = 1 um against the outer loop (ota_lp-cmfb-outer-loop.md) |
| MC1, MC2 | 25u/0.5u on cms, 5u/0.5u on vcm | 40u/1u each, MC2 on cms | weak inversion (gm/id 19), so a 1% tail-ratio error moves the output common mode by 1 mV |
| MD1, MD2 | 5u/0.5u dummy, 1u/0.5u to the sinks | 16u/8u each, MD2 to the loads | the loads' size, for a 1:1 mirror |
| CSP, CSN | 8u x 8u | 16u x 16u | above the gate of MC2 (ota_lp-cmfb-sense-pole.md) |

M5 to M8, RZP, RZN, CCP, CCN and RSP, RSN keep their sizes. ota_lp draws 189.9 uA from the supply at typ against 170.4 uA before (cell alone in its lowpass loop with 10 uA into ib, schematic, a cell-level deck not kept). The chain's power at typ is 0.763 mW (`signoff sim signoff/noaquad.toml power --corner typ`, core extracted).

## Layout

Every row is a guard-ringed device with a dummy at each end. From the bottom: M5, M6 in two interdigitated rows; the loads in two rows (M3 M3 M4 M4 and M4 M4 M3 M3), so their centroids coincide; MD2 MD2 MD1 MD1 MD1 MD1 MD2 MD2; the CMFB pair interdigitated about its centre; the input pair in two rows as before, 12 fingers of each device per row; the tails MT and MCT in one symmetric row beside MB; M7, M8. The sense resistors stand in mirrored rhigh columns at both sides. The cell measures 154.2 x 181.6 um. `signoff run signoff/ota_lp.toml` passes drc, lvs, pex, the offset row and the planted pair fault.

## Figures

Figures are from the extracted ota_lp with the other cells as schematics, unless named otherwise.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| lp_cmfb_gain (before about 3.5 to 6.3) | 129.4 | 66.5 | 161.5 | stability |
| lp_cm_margin (deg) | 70.6 | 77.4 | 63.7 | stability |
| lp_margin (deg) | 89.2 | 99.99 | 81.1 | stability |
| output common mode against vcm, 100 kohm load (mV) | −2.25 | −1.64 | −3.39 | startup |
| output common mode against vcm, no resistive load (mV) | −2.14 | −1.56 | −3.18 | startup_unloaded |
| start-up settling (us) | 0.236 | 0.273 | 0.207 | startup |
| ota_lp M3, M4 vds − vdsat at full scale, lowest (mV), schematic | 110.8 | 214.4 | 12.7 | make headroom |
| ota_lp M5, M6 vds − vdsat at full scale, lowest (mV), schematic | 101.6 | 129.9 | 73.3 | make headroom |

Before the change the output common mode after start-up read +3.1, +16.3 and −8.7 mV at typ, slow and fast (crossed-corners.md). The CMFB gain is read from the lowpass's response to vcm, h / (1 − h) at 10 Hz, and lies under the in-cell loop gain (236, 103 and 652 with a break at the gate of MC2, schematic), because the CMFB pair passes vcm slightly weaker than cms.

Over mismatch at typ:

| figure | before | after | samples | run |
|---|---|---|---|---|
| ota_lp offset, sigma (mV) | 0.91 | 0.356 | 100 | make ota-lp-offset |
| ota_lp offset, mean ± 3 sigma (mV) | −2.84 to +2.60 (extremes) | −1.05 to +1.08 | 100 | make ota-lp-offset |
| ota_lp output common mode against vcm, sigma (mV) | 6 | 1.01 (mean −2.45) | 100 | make ota-lp-offset |
| ota_lp offset row, mean ± 3 sigma (mV) | −2.67 to +2.72 | −1.17 to +1.05 | 30 | signoff run signoff/ota_lp.toml |
| chain offset, mean ± 3 sigma (mV) | −0.954 to +0.822 | −0.382 to +0.371 | 30 | offset |
| test_offset, extremes (mV) | −0.00041 to +0.00045 | −0.00041 to +0.00046 | 30 | offset |

The figures before come from the review's runs and from the datasheet's run of 228d9ab. make ota-lp-offset (doc/runs/ota-lp-offset.log) took 249 s at -j 2, and the chain's offset bench over 30 samples 1421 s at -j 2.

## Runs

Each run is `signoff sim CONFIG BENCH --corner CORNER` from the worktree's root, one corner at a time, on a machine shared with three other workers. Their wall times per corner were 55 to 331 s for stability, 378 to 454 s for startup (two runs of 36 us, 100 us before), 181 to 239 s for startup_unloaded, 31 s for gain, 192 s for linearity, 504 s for detect, 611 s for ripple and 49 s for power at typ. make headroom (doc/runs/headroom.log) took 151 s for its three corners. The loads keep only 12.7 mV above vdsat at fast and full scale, because ap sits at the gate voltage that M5 needs for its current. At typ, gain_step reads 0.083 dB, phase_spread 0.40 deg, linearity 0.0086 % FS, detect 0.012 % FS and ripple 0.74 mV p-p.
