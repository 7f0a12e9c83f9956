* lpf: inverting first-order active-RC lowpass, G = -R2/R1 = -1
.subckt lpf vdd vss mxp mxn outp outn vcm ib

* input resistors, one rhigh unit each (1.6 Mohm)
xr1p mxp sump vss rhigh w=0.5u l=541u b=0 m=1
xr1n mxn sumn vss rhigh w=0.5u l=541u b=0 m=1

* feedback: the same unit, with 10 pF across it for 10 kHz
xr2p outp sump vss rhigh w=0.5u l=541u b=0 m=1
xr2n outn sumn vss rhigh w=0.5u l=541u b=0 m=1
xc2p outp sump cap_cmim w=55.1u l=55.1u m=2
xc2n outn sumn cap_cmim w=55.1u l=55.1u m=2

* wire loads of the long resistor runs on the summing nodes
xcwp sump vss cparasitic c=20f
xcwn sumn vss cparasitic c=20f

xota vdd vss sumn sump outp outn vcm ib ota_lp
.ends lpf
