legpll charge pump mismatch run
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

* every output follows vctrl
vctrl ctl 0 0.35
.end
