# ifgain tap gates have no PMOS half

A 1 um by 0.13 um PMOS with its gate at vss and both ends at 0.35 V measured 7.2 Mohm at typ and 1.1 Gohm at slow (a cell-level deck, not kept). The same NMOS with its gate at vdd measured 1.7 kohm at typ, 4.9 kohm at slow and 1.1 kohm at fast. A transmission gate at the summing node would only add capacitance, so the tap gates and the shunt switches are NMOS alone, and the decoder drives their gates with one polarity.
