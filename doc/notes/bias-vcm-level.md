# bias: vcm 33 mV low at every corner

The first cut of the vcm branch (RV = 21.6 kohm) gave 0.317, 0.315 and 0.318 V at typ, slow and fast. The corner spread was already small, but the level was low because the gate-source difference of MV1 and MV2 was smaller in the cell (about 0.10 V) than on the tuning bench (0.13 V). That bench held both sources at 0.2 V and drew MV2 as one finger, while in the cell MV2 sits 0.1 V higher with four fingers.

RV was raised to 25 kohm (l = 95.8 um), which adds about 33 mV and keeps the cancellation, since the resistor term still moves +9% at slow and -9% at fast. Measured with the bias operating-point deck (a cell-level deck, not kept): 0.3492 V (typ), 0.3495 V (slow), 0.3472 V (fast).
