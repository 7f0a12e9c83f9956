# Crossed corners

`make crossed` runs gain, linearity, detect, startup, startup_unloaded and stability, and the drawn blocks' own benches (injection and block_offset, without mismatch), at five corners off the sign-off grid: ss at 1.08 V and 85 C with worst-case passives (slow_hot), ff at 1.32 V and −40 C with best-case passives (fast_cold), ff at 1.08 V and 85 C (fast_low_hot), and the slow and fast corners with their passives swapped (slow_cold_bcs, fast_hot_wcs). The log is doc/runs/crossed.log (ota_lp and mixer extracted, the other cells schematic).

Every row of those benches held at every crossing except start-up at slow_cold_bcs, which is mended since (below). The worst figures are gain_step 0.128 dB, phase_spread 0.68 deg, linearity 0.025 % FS and detect 0.043 % FS (all at fast_low_hot), if_margin 55.6 deg (fast_cold) and lp_margin 83.1 deg (fast_low_hot).

## Start-up at slow with best-case passives

vcm falls to 0.302 V there, because it is a current times an rppd plus a gate-source difference, and the bcs resistors read low while the cold PMOS difference is small. ota_lp's output common mode settles at 0.328 V, 26 mV above vcm, and the start-up check counts any common mode more than 20 mV from vcm as never settled (40 us against 20). The output is settled and not latched. The differential outputs end within 1.6 mV of zero.

The CMFB of ota_lp steers only the sink M9, M10 (about 9 uA of the 55 uA in each output branch), so its loop gain is low and the output common mode follows any mismatch between the PMOS source and the mirrored M5 current. The earlier output stage (30u/4.5u) sat near triode at a low output, which pulled its current down and helped the CMFB. The resized one (87u/3u) stays in saturation with 50 mV to spare, so the same crossing read 10.6 mV with the earlier sizes (schematic, `signoff sim benches/crossed.toml startup --corner slow_cold_bcs --schematic`) and 26.3 mV now. A CMFB that steers a larger share of the output current would mend it, but it changes the drawn cell. The case is listed as crossed_startup_slow_cold_bcs in signoff/pending.

After this record the CMFB sinks M9, M10 were widened from 5.3 to 5.6 um to centre the extracted ota_lp's output common mode at the sign-off corners, where the extraction had raised it (the slow corner read 20.2 mV against the 20 mV window). That moved the common mode after start-up by −3.6 to −3.9 mV at typ, slow and fast (`signoff sim signoff/noaquad.toml startup --corner typ,slow,fast`, extracted core: +3.1, +16.3 and −8.7 mV). The crossed record was not run again.

## After the CMFB moved to the first stage

ota_lp's CMFB now sets the gate of the first-stage loads, and its DC loop gain is 66 to 162 over the sign-off corners (doc/notes/ota_lp-redesign.md). The crossing was run again for start-up with the extracted ota_lp (`signoff sim benches/crossed.toml startup --corner slow_cold_bcs`, and the same for startup_unloaded; log in doc/runs/crossed-startup.log). The lowpass's output common mode settles 1.53 mV below vcm with the bench's load and 1.46 mV below it without, and every common mode settles within 0.154 us of the ramp's end. The crossing meets its rows, and crossed_startup_slow_cold_bcs has left signoff/pending. The other crossings were not run again.
