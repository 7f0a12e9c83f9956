* ifamp: ota_if inside its gain network, inverting: ifp - ifn = -g (inp - inn)
* the test cell connects each input resistor to its summing node, or the test source in its place
.subckt ifamp vdd vss inp inn ifp ifn g1 g0 vcm ib lo_i lo_q tshort tinj tq ib_injp ib_injn
xdecoder vdd vss g1 g0 tap1 tap2 tap4 tap8 shunt1 shunt2 shunt4 gain_decoder
xgain vdd vss inp inn rinp rinn ifp ifn sump sumn tap1 tap2 tap4 tap8 shunt1 shunt2 shunt4 ifgain
xtest vdd vss rinp rinn sump sumn lo_i lo_q tshort tinj tq vcm ib_injp ib_injn testmode
xota vdd vss sumn sump ifp ifn vcm ib ota_if
.ends ifamp
