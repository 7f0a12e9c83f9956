# The fixture's step source holds a DC level until its step

ngspice's sine source gives VO + VA·sin(PHASE) before its delay TD. The fixture's step sources (vstepp, vstepn) start at tstep with a phase of phi + 90 degrees, so until the step each one holds ±stepamp/2 as DC, a differential DC input of stepamp·cos(phi) at the source. A 1 us check of a lone source with the fixture's form (`sin(0 10m 1meg 5u 0 90)`) read 10 mV at 1 and 3.3 us.

With the LO running the mixer chops this DC up to 1 MHz, where the lowpass removes it, so the settling benches' 20 mV before their step moves their readings little. The overload record (benches/interface_modes.sp) would have carried 120 mV of DC through the whole overload, so it sets its own step sources with `alter` to a phase of 0 and a delay on a zero crossing of the input (5.75 us), where the sine starts from zero and continues the input's cosine.
