# Bias cascodes below saturation at the corners

With 8u/2u mirror devices the NMOS reference branch had only the gate-source voltage of MN1 (0.26 V at fast) to share between MN1 and its cascode MN1C, while each needs about 0.15 V of vdsat at 85 C in the kit's model. MN1C kept −71 mV of vds − vdsat at fast. On the PMOS side the vcm branch drain (vgate) sits at 0.72 V at slow, which leaves 0.36 V for MP3 and MP3C against 0.33 V of vdsat, so MP3C kept −26 mV. The vcm sink MN4C and the injection sink MN5C sit at 0.35 V and could never hold both devices saturated.

The NMOS mirror devices are now 2u/4u (vgs 0.55 V at typ) with 12u/2u cascodes and RN cut from 9 kΩ to 2.1 kΩ. The mirror devices themselves run up to 37 mV below vdsat at fast, matched by the cascodes, and the copies stay within 1% of iref. The vcm and injection sinks (MN4, MN5) are uncascoded 16u/4u devices biased from their own 10 uA diode MN6, in weak inversion, so they keep about 150 mV at 0.35 V. MP3 lost its cascode and keeps at least 160 mV. It now sources about 3% more current, so RV was trimmed from 25 kΩ to 24.2 kΩ to hold vcm at 0.35 V. The startup bench reads vcm at 0.3493, 0.3463 and 0.3494 V at typ, slow and fast (0.3492, 0.3495 and 0.3472 V before).

`make headroom` (schematic) now prints the bias devices at full scale, and the injection legs (MP4C, MN5) from an operating point with tinj high. In doc/runs/headroom.log the lowest cascode margins are MN1C 63.8 mV at fast, MP2C 77.2 mV at slow and MP1C 85.1 mV at fast. MN5 keeps 147 mV and MP4C 504 mV in injection at fast. The mirror devices MN1 to MN3 read −37 to −25 mV at fast, and MP1, MP2, MP5 keep 15 to 21 mV there.
