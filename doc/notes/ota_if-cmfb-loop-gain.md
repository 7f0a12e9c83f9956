# ota_if common-mode loop gain of 4 to 6

ota_if's common-mode feedback used an unequal PMOS pair (6:1) into two NMOS diodes, the vcm side's diode mirrored 13 times into the output sinks M9 and M10. Its DC loop gain read 4.4 to 5.7 at typ over the four gain codes (t at 1 kHz in benches/stability.sp). With diode loads the transconductance from the sensed common mode to the sink current cannot exceed that of M9 itself, and the output common-mode resistance is only about 7 kΩ (the IF network at 0 dB in parallel with the output devices), so a loop gain of 30 was out of reach by sizing.

A bleed from the sense-side diode into the cmfb diode was tried first (a cell-level variant of the stability deck, not kept). It raised the loop gain only to 5.6, because the equilibrium current of the diode is set by what M9 must sink, and it moved the IF common mode 21 mV above vcm.

The pair is now equal (10u/0.5u each, 1.25 uA of tail) with a current-mirror load (MD1, MD2 at 2u/1u), so cmn is a high-impedance node and the loop gain is about 100. Two 0.1 pF Miller capacitors from cmn to the outputs set the dominant pole. Their differential currents cancel at cmn, and the differential loop sees them only as load, which cost about 1.5 degrees of if_margin. In benches/stability.sp (schematic, no mismatch) if_cmfb_gain reads 107.5 at typ, 164.5 at slow and 76.9 at fast, with if_cm_margin of 61.6, 63.8 and 58.9 degrees and if_margin of 56.9, 53.3 and 57.9 degrees. The row if_cmfb_gain holds at least 30 at every corner.

With the whole tail steered into cmn when the outputs are high, the sinks still pull the outputs down at start-up.
