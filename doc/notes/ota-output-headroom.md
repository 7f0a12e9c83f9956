# Output-stage headroom at full scale

At full scale the output-stage NMOS devices of both OTAs sat at or below their saturation voltage at the fast corner (1.32 V, 85 C). `make headroom` (benches/headroom.sp, schematic) prints vds − vdss, the kit model's saturation voltage, of M5, M6, M9 and M10 of both OTAs over two LO cycles at 40 mV and 18 dB, at +FS and −FS. Before the change it read −9.3 mV for ota_if M5, M6, 24 mV for ota_if M9, M10 and −6.9 mV for ota_lp M5, M6, against a target of at least 50 mV at every corner.

## ota_lp

M5, M6 ran at a high inversion level (30u/4.5u at about 60 uA, vdss 0.255 V at fast) while the output sits 102 mV below vcm at −FS. M3, M4 and M5, M6 were moved to L = 3 um with W/L raised about 4.4 times (M3, M4 18u/3u, M5, M6 87u/3u, both in 3 um fingers), so vdss fell to about 0.18 V. The mirror ratio was trimmed from 5 to 4.83 so that the current that M5 takes from M3's gate voltage leaves the CMFB sinks near their balance current. A ratio of 5 at L = 2 um pulled the output common mode 21 mV below vcm at fast, because the CMFB loop gain is low and it only absorbs small current differences.

L = 2 um was tried first. It met the headroom, but the shorter loads raised the flicker noise (stretch noise row 14.91 uVrms at fast against 14.4 before). At L = 3 um the noise is as before.

| figure (schematic) | typ | slow | fast |
|---|---|---|---|
| ota_lp M5, M6 lowest margin (mV) | 105 | 142 | 71 |
| ota_lp M9, M10 lowest margin (mV) | 114 | 142 | 87 |
| ota_lp output common mode after start-up against vcm (mV) | −1.1 | +8.6 | −9.0 |
| lowpass phase margin, dm / cm (deg) | 89.6 / 98.7 | 96.5 / 92.3 | 83.7 / 105.7 |
| input noise, stretch (uVrms) | 12.1 | 9.9 | 14.4 |

Offset over 30 samples at typ moved from −0.79 to +0.91 mV to −0.55 to +0.54 mV, and the fast ripple from 5.81 to 5.01 mV p-p, because ota_lp's second stage now has more transconductance at 1 MHz.

## ota_if (not met)

The IF output swings ±157 mV per side about a common mode of 0.345 V at fast, so its trough is 0.19 V. The kit's vdss does not fall below about 0.14 V at 85 C even in weak inversion, so 50 mV of margin needs the output devices in weak inversion, with the output common mode held within a few millivolts of vcm. Three sizings were run at fast:

| attempt | M3, M4 / M5, M6 / M9, M10 | M5 margin | M9 margin | what broke |
|---|---|---|---|---|
| 1 | 24u/0.75u / 120u/0.75u / 40u/0.5u | 13.7 mV | 28.6 mV | the IF common mode fell to 0.320 V, because the shorter mirror gave M5 more current than the CMFB can absorb |
| 2 | 24u/0.5u / 65u/0.5u / 78u/0.5u, MD2 3u | 54.9 mV | 60.0 mV | open-loop gain into 10 kohm fell from 51 to 36 dB, and the gain-step error at fast rose from 0.13 to 0.43 dB |
| 3 | 72u/1.5u / 130u/1u / 13u/0.5u | not reached | not reached | the mirror across two lengths gave M5 half its current and the CMFB ran out of range (IF common mode 0.43 V) |

A wider M9, M10 alone (52u/0.5u, MD2 4u) raised their margin to 46 mV but lowered the IF common mode by 3 mV and M5's margin to −12.7 mV. The ota_if keeps its sizes, because its 50 dB open-loop gain sets the gain-step and phase rows. The remaining ways out (a separate, higher common mode for the IF output, or a smaller IF swing) change the chain's level plan. The margins stay as above and the item is on the pending list as headroom_ota_if.

## ota_if over mismatch

With the high-gain common-mode feedback (doc/notes/ota_if-cmfb-loop-gain.md) the IF output common mode sits 4.3 mV above vcm at fast instead of 2.6 mV below it, and the nominal margins at fast became −1.3 mV for M5, M6 and 32.6 mV for M9, M10 (`make headroom`, doc/runs/headroom.log, schematic). The output stage itself was not resized.

Mismatch moves each side by the amplifier's own output offset. Over 8 samples at fast (`signoff sim benches/records.toml headroom --corner fast --samples 8 -j 2 --schematic`, schematic) the lowest margin of M5 or M6 in each sample ran from −10.0 to +0.4 mV (M5 −10.0 to +9.0 mV, M6 −5.3 to +13.3 mV) and that of M9 or M10 from 26.3 to 37.3 mV (M9 26.3 to 43.5 mV, M10 31.7 to 48.0 mV). The item stays on the pending list with these figures.
