* charge pump, behavioural
.subckt cp vdd vss up upb dn dnb icp_ref trim3 trim2 trim1 trim0 out
* reference diode
rref vdd icp_ref 30k
bcode code 0 v = (v(trim3) > 0.35 ? 8 : 0) + (v(trim2) > 0.35 ? 4 : 0) + (v(trim1) > 0.35 ? 2 : 0) + (v(trim0) > 0.35 ? 1 : 0)
bpump vss out i = 20u * pow(1.076, v(code)) * (v(up, vss) - v(dn, vss)) / v(vdd, vss)

* no amplifier: ctl, which the loop deck records, reads zero
rctl ctl vss 1meg
.ends cp
