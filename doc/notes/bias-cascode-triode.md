# bias: ib outputs 2.3% high at fast

With RN = 20 kohm and 8/0.5 um cascodes, ib_if and ib_lp sank 10.23 uA at fast with the pin at vdd - 0.55 V. The reference cascode MN1C had only 44 mV across it at fast (its Vds is its own Vgs minus the drop on RN, and Vgs is smallest at ff and 85 C), so it sat in triode. MN1 then ran at a lower Vds than the output devices, and the 2 um bottom devices turned that difference into current.

RN was cut to 9 kohm and the cascodes were made 32/2 um. MN1 still keeps about 0.19 V at slow, and the output error at fast fell to +1.6% (10.16 uA), with +0.2% at slow and +0.6% at typ. Narrower cascodes (4 and 8 um) made it worse, as did 4 um long bottom devices. Measured with the bias operating-point deck (a cell-level deck, not kept) at every corner.
