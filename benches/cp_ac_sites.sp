* Pump loop-gain sites

* supplies: the pump and bias, the bench drivers apart
* Every source holds its dc value in the loop-gain run and ramps from zero in the power-up run.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbench vbench 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* One pump with its amplifier loop broken at the amplifier's input: every path of the loop,
* through the stealing transistor and through any capacitor across it, returns to the amplifier
* through that wire. A 0 V source closes it at DC; the loop-gain run injects a voltage through it
* and then a current beside it, which gives the loop gain with both sides loaded (Tian's method).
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
xpump vdd vss up upb dn dnb icp_ref t3 t2 t1 t0 ctl out rep cp_pump
xamp vdd vss repamp out ctl cp_amp
cicp icp_ref vss 1f
civco ivco_ref vss 1f
crep rep vss {1f*wl}
cctl ctl vss {1f*wl}
vbreak repamp rep dc 0 ac 0
ibreak vss repamp dc 0 ac 0
.ends site

* nominal code levels
* Sites at other codes tie their bits to high and 0.
vhigh high 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vn3 n3 0 dc {nominal3*vdd} pwl(0 0 {ramp} {nominal3*vdd})
vn2 n2 0 dc {nominal2*vdd} pwl(0 0 {ramp} {nominal2*vdd})
vn1 n1 0 dc {nominal1*vdd} pwl(0 0 {ramp} {nominal1*vdd})
vn0 n0 0 dc {nominal0*vdd} pwl(0 0 {ramp} {nominal0*vdd})
