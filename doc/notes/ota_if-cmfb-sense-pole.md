# ota_if common-mode margin 35 degrees at fast

The first common-mode loop measurement gave 35 degrees of margin at fast and 41 at typ (a cell-level deck with the IF network at 18 dB, not kept). Two poles sat near the 10 MHz crossover: the sense resistors against the gates of MC1 and MC2, and the cmfb diode MD2 against the gates of the L = 1 um sinks M9 and M10.

Sense bypass capacitors (CSP, CSN) were placed across the sense resistors, and MD2, M9 and M10 were shortened to L = 0.5 um. The common-mode margin is now 87 to 99 degrees over the four gain codes and three corners in benches/stability.sp.
