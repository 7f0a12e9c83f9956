# ota_if open-loop gain short into 10 kohm

The first cut, with plain NMOS first-stage loads and a 60 uA second stage, gave 46.5 dB of differential gain into 10 kohm per side at typ (a cell-level open-loop deck, not kept). The NMOS output resistance at the 0.35 V first-stage common mode is low (about 90 kohm at 25 uA even at L = 2 um), and the 10 kohm load caps the second stage near gm5 times 7 kohm.

The second stage was raised to 125 uA (M5, M6) and a small cross-coupled NMOS pair (M3X, M4X) was added on the first-stage outputs. It cancels about half of the first-stage conductance in differential mode and acts as a diode in common mode. The gain into 10 kohm is now 51.2 dB at fast, 54.6 dB at typ and 56.5 dB at slow, and the cross-coupled pair stays well short of a net negative conductance at every corner.
