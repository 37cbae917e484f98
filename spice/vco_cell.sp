* Oscillator ring stage

.subckt vco_cell vdd vss inp inn outp outn vtail

* main inverters
Nmainp1 outp inp vtail vdd pmos_lvt l=50n nfin=48 $ long for flicker and to set the ring speed
Nmainn1 outp inp vss vss nmos_lvt l=50n nfin=36 $ three quarters of the pull-up, centres the crossing
Nmainp2 outn inn vtail vdd pmos_lvt l=50n nfin=48 $ long for flicker and to set the ring speed
Nmainn2 outn inn vss vss nmos_lvt l=50n nfin=36 $ three quarters of the pull-up, centres the crossing

* cross-coupled keepers
Nkeepp1 outp outn vtail vdd pmos_lvt l=50n nfin=48 $ equal to the main inverter, locks the pair in antiphase
Nkeepn1 outp outn vss vss nmos_lvt l=50n nfin=36 $ equal to the main inverter, locks the pair in antiphase
Nkeepp2 outn outp vtail vdd pmos_lvt l=50n nfin=48 $ equal to the main inverter, locks the pair in antiphase
Nkeepn2 outn outp vss vss nmos_lvt l=50n nfin=36 $ equal to the main inverter, locks the pair in antiphase
.ends vco_cell
