legpll charge pump currents against vctrl
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0

* supplies: the pump and bias, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one pump with its own bias
.subckt site vdd vbench vss uplevel dnlevel t3level t2level t1level t0level out
xpd vbench vss vss pd codebit
xup vbench vss uplevel up upb codepair
xdn vbench vss dnlevel dn dnb codepair
xt3 vbench vss t3level t3 codebit
xt2 vbench vss t2level t2 codebit
xt1 vbench vss t1level t1 codebit
xt0 vbench vss t0level t0 codebit
xbias vdd vss pd icp_ref ivco_ref bias
Nvi ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=32 $ stands in for the oscillator's reference diode
xcp vdd vss up upb dn dnb icp_ref t3 t2 t1 t0 out cp
cicp icp_ref vss 1f
civco ivco_ref vss 1f
.ends site

* code levels
vhigh high 0 {vdd}
vn3 n3 0 {nominal3*vdd}
vn2 n2 0 {nominal2*vdd}
vn1 n1 0 {nominal1*vdd}
vn0 n0 0 {nominal0*vdd}

* up and down at the nominal code, outputs held at vctrl
vctrl vup 0 0.35
edown vdown 0 vup 0 1
xup vdd vbench 0 high 0 n3 n2 n1 n0 vup site
xdown vdd vbench 0 0 high n3 n2 n1 n0 vdown site

* up current at codes 0, 8 and 15, held at 0.35 V
vmid mid 0 0.35
etrim0 vtrim0 0 mid 0 1
etrim8 vtrim8 0 mid 0 1
etrim15 vtrim15 0 mid 0 1
xtrim0 vdd vbench 0 high 0 0 0 0 0 vtrim0 site
xtrim8 vdd vbench 0 high 0 high 0 0 0 vtrim8 site
xtrim15 vdd vbench 0 high 0 high high high high vtrim15 site

* The bench adds the sweep after node sets from a power-up run of the same sites.
.end
