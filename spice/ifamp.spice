* ifamp: ota_if inside its gain network, inverting: ifp - ifn = -g (inp - inn)
.subckt ifamp vdd vss inp inn ifp ifn g1 g0 vcm ib
xgain vdd vss inp inn ifp ifn sump sumn g1 g0 ifgain
xota vdd vss sumn sump ifp ifn vcm ib ota_if
.ends ifamp
