# lpf and ifamp wired non-inverting

The first lpf netlist returned R2 from outn to the summing node that R1 fed from mxp, with that node on the OTA's non-inverting input. Each half was an inverting stage, but outp - outn followed +(mxp - mxn), so the offset bench read a lowpass DC gain of +1.00 at typ with the behavioural stand-in cells, and the ifamp parent had the same fault against ifgain's port order.

The summing node fed from mxp now takes its feedback from outp and sits on the OTA's inverting input, and ifamp connects ifgain's ladder ports so that the ladder serving sump hangs from ifp. The offset bench now reads -1.00 at typ and the gain bench an IF phase near 180 degrees.
