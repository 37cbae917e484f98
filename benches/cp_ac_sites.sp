* Pump loop-gain sites

* supplies: the pump and bias, the bench drivers apart
* Every source holds its dc value in the loop-gain run and ramps from zero in the power-up run.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbench vbench 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* one pump with its amplifier loop broken at ctl
.subckt site vdd vbench vss uplevel dnlevel t3level t2level t1level t0level out stimulus
xpd vbench vss vss pd codebit
xup vbench vss uplevel up upb codepair
xdn vbench vss dnlevel dn dnb codepair
xt3 vbench vss t3level t3 codebit
xt2 vbench vss t2level t2 codebit
xt1 vbench vss t1level t1 codebit
xt0 vbench vss t0level t0 codebit
xbias vdd vss pd icp_ref ivco_ref bias
Nvi ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=32 $ stands in for the oscillator's reference diode
xpump vdd vss up upb dn dnb icp_ref t3 t2 t1 t0 ctlpump out rep cp_pump
xamp vdd vss rep out ctlamp cp_amp
cicp icp_ref vss 1f
civco ivco_ref vss 1f
crep rep vss {1f*wl}
cctl ctlpump vss {1f*wl}
rbreak ctlamp ctlpump {rbreak}
cinject ctlpump stimulus {cinject}
.ends site

* code levels and the injected signal
vhigh high 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vn3 n3 0 dc {nominal3*vdd} pwl(0 0 {ramp} {nominal3*vdd})
vn2 n2 0 dc {nominal2*vdd} pwl(0 0 {ramp} {nominal2*vdd})
vn1 n1 0 dc {nominal1*vdd} pwl(0 0 {ramp} {nominal1*vdd})
vn0 n0 0 dc {nominal0*vdd} pwl(0 0 {ramp} {nominal0*vdd})
vstimulus stimulus 0 dc 0 ac 1

* up on and down on, each at five control voltages
vup250 outup250 0 0.25
xup250 vdd vbench 0 high 0 n3 n2 n1 n0 outup250 stimulus site
vup300 outup300 0 0.3
xup300 vdd vbench 0 high 0 n3 n2 n1 n0 outup300 stimulus site
vup350 outup350 0 0.35
xup350 vdd vbench 0 high 0 n3 n2 n1 n0 outup350 stimulus site
vup400 outup400 0 0.4
xup400 vdd vbench 0 high 0 n3 n2 n1 n0 outup400 stimulus site
vup450 outup450 0 0.45
xup450 vdd vbench 0 high 0 n3 n2 n1 n0 outup450 stimulus site
vdown250 outdown250 0 0.25
xdown250 vdd vbench 0 0 high n3 n2 n1 n0 outdown250 stimulus site
vdown300 outdown300 0 0.3
xdown300 vdd vbench 0 0 high n3 n2 n1 n0 outdown300 stimulus site
vdown350 outdown350 0 0.35
xdown350 vdd vbench 0 0 high n3 n2 n1 n0 outdown350 stimulus site
vdown400 outdown400 0 0.4
xdown400 vdd vbench 0 0 high n3 n2 n1 n0 outdown400 stimulus site
vdown450 outdown450 0 0.45
xdown450 vdd vbench 0 0 high n3 n2 n1 n0 outdown450 stimulus site
