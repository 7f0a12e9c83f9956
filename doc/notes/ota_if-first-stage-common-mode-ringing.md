# OTA first-stage common mode rang near 8 MHz

With R3 and R4 alone setting the first-stage common mode, a 10 mV step on vcm made both OTA outputs ring at about 8 MHz for more than 500 ns at fast, and the common-mode loop gain showed a 30 dB peak with a phase jump near 6 MHz (cell-level decks, not kept). The cause is the local loop from the first-stage outputs through R3 and R4 to the gates of the loads M3 and M4. It has two poles (the resistor midpoint with the load gates, and the first-stage node) and a gain near 15.

CFP and CFN (cap_cmim, about 0.15 pF) now bypass R3 and R4, so the load gates follow the first-stage common mode at high frequency. The step settles in about 100 ns without ringing, and ota_lp carries the same bypass.
