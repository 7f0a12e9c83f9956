# Test-cell series switches compressed large inputs at 0 dB

The first test cell disconnected the pins with 20u/0.13u NMOS switches between inp, inn and the input resistors of ifgain. Their source followed the pin, so their gate overdrive fell with the signal. At slow the threshold is 0.54 V and the resistance rose from 170 Ω at 0.35 V to 1.4 kΩ at 0.50 V of pin voltage. At 0 dB with 320 mV peak differential, which swings the IF output as 40 mV does at 18 dB, the chain gain fell by 2.1% (0.86% FS nonlinearity from 16 to 320 mV) and by 4.0% with the source common mode at 0.38 V. No row saw it, because the linearity row runs at 18 dB with at most 40 mV at the pins.

The switches now sit at the summing nodes of ota_if, between the far end of each input resistor (rinp, rinn) and sump, sumn. Both terminals stay within a few millivolts of the virtual ground, so the on-resistance no longer moves with the signal. The resistance itself is unchanged (69 Ω at typ), so the trim of Rin in ifgain holds and the gains do not move. The test source has its own pair of input resistors of the same size as Rin, and the commutator moved to the summing nodes with them, so the test path is still 1 kΩ, Rin and one switch on each side.

The new row linearity_0db (benches/linearity_0db.sp, at most 0.2% FS at every corner) reads 0.0082, 0.0095 and 0.0227% FS at typ, slow and fast, with the incremental gain at 320 mV 0.044, 0.048 and 0.115% below that at 16 mV (`signoff sim signoff/noaquad.toml linearity_0db --corner C`, one corner at a time, schematic, no mismatch). The same bench on the first release (commit 00eed4e with the bench added) reads 0.91% FS and 4.7% at slow.
