* area test leaf: an inverter and its passives
.subckt leaf vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=3 $ as in INVx1
Nn out in vss vss nmos_lvt
+ l=20n nfin=3
Cload out vss {0.15f*wl}
.ends leaf
.subckt other vdd vss in out
Nlong out in vss vss nmos_lvt l=100n nfin=10
Cfilter out vss {4p*cscale}
Rseries in out {50k*rscale}
.nodeset v(out)=0
.ends other
