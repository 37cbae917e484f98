* Oscillator ring stage

.subckt vco_cell vdd vss inp inn outp outn vtail

* main inverters
Nmainp1 outp inp vtail vdd pmos_slvt l=50n nfin=64 $ low threshold and wide, so vtail stays 0.15 V below vdd at ss_hot
Nmainn1 outp inp vss vss nmos_slvt l=50n nfin=48 $ three quarters of the pull-up, centres the crossing
Nmainp2 outn inn vtail vdd pmos_slvt l=50n nfin=64 $ low threshold and wide, so vtail stays 0.15 V below vdd at ss_hot
Nmainn2 outn inn vss vss nmos_slvt l=50n nfin=48 $ three quarters of the pull-up, centres the crossing

* cross-coupled keepers
Nkeepp1 outp outn vtail vdd pmos_slvt l=50n nfin=64 $ equal to the main inverter, locks the pair in antiphase
Nkeepn1 outp outn vss vss nmos_slvt l=50n nfin=48 $ equal to the main inverter, locks the pair in antiphase
Nkeepp2 outn outp vtail vdd pmos_slvt l=50n nfin=64 $ equal to the main inverter, locks the pair in antiphase
Nkeepn2 outn outp vss vss nmos_slvt l=50n nfin=48 $ equal to the main inverter, locks the pair in antiphase
.ends vco_cell
