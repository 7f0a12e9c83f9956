* ifamp: ota_if inside its gain network, inverting: ifp - ifn = -g (inp - inn)
.subckt ifamp vdd vss inp inn ifp ifn g1 g0 vcm ib
xdecoder vdd vss g1 g0 tap1 tap2 tap4 tap8 shunt1 shunt2 shunt4 gain_decoder
xgain vdd vss inp inn ifp ifn sump sumn tap1 tap2 tap4 tap8 shunt1 shunt2 shunt4 ifgain
xota vdd vss sumn sump ifp ifn vcm ib ota_if
.ends ifamp
