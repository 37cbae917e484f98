* Charge pump level

.subckt cp vdd vss up upb dn dnb icp_ref trim3 trim2 trim1 trim0 out

* pump and its regulating amplifier
Xpump vdd vss up upb dn dnb icp_ref trim3 trim2 trim1 trim0 ctl out rep cp_pump
Xamp vdd vss rep out ctl cp_amp

* wire loads
Cctl ctl vss {1f*wl}
Crep rep vss {1f*wl}
.ends cp
