legpll charge pump amplifier loop gain
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0

* supplies: the pump and bias, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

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
* The break closes the loop at DC and opens it far below 1 kHz. The pump gates it leaves off
* the amplifier output are a few fF against its compensation capacitor.
rbreak ctlamp ctlpump 1g
cinject ctlpump stimulus 1u
.ends site

* code levels and the injected signal
vhigh high 0 {vdd}
vn3 n3 0 {nominal3*vdd}
vn2 n2 0 {nominal2*vdd}
vn1 n1 0 {nominal1*vdd}
vn0 n0 0 {nominal0*vdd}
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

* starting point for the operating point, which can fail at the cold corners without it
.nodeset v(xup250.ctlamp)=0.33 v(xup250.ctlpump)=0.33 v(xup250.rep)=0.25
.nodeset v(xup300.ctlamp)=0.33 v(xup300.ctlpump)=0.33 v(xup300.rep)=0.3
.nodeset v(xup350.ctlamp)=0.33 v(xup350.ctlpump)=0.33 v(xup350.rep)=0.35
.nodeset v(xup400.ctlamp)=0.33 v(xup400.ctlpump)=0.33 v(xup400.rep)=0.4
.nodeset v(xup450.ctlamp)=0.33 v(xup450.ctlpump)=0.33 v(xup450.rep)=0.45
.nodeset v(xdown250.ctlamp)=0.33 v(xdown250.ctlpump)=0.33 v(xdown250.rep)=0.25
.nodeset v(xdown300.ctlamp)=0.33 v(xdown300.ctlpump)=0.33 v(xdown300.rep)=0.3
.nodeset v(xdown350.ctlamp)=0.33 v(xdown350.ctlpump)=0.33 v(xdown350.rep)=0.35
.nodeset v(xdown400.ctlamp)=0.33 v(xdown400.ctlpump)=0.33 v(xdown400.rep)=0.4
.nodeset v(xdown450.ctlamp)=0.33 v(xdown450.ctlpump)=0.33 v(xdown450.rep)=0.45

.control
ac dec 20 1k 100g
let loopup250 = -v(xup250.ctlamp)/v(xup250.ctlpump)
let reup250 = real(loopup250)
let imup250 = imag(loopup250)
let loopup300 = -v(xup300.ctlamp)/v(xup300.ctlpump)
let reup300 = real(loopup300)
let imup300 = imag(loopup300)
let loopup350 = -v(xup350.ctlamp)/v(xup350.ctlpump)
let reup350 = real(loopup350)
let imup350 = imag(loopup350)
let loopup400 = -v(xup400.ctlamp)/v(xup400.ctlpump)
let reup400 = real(loopup400)
let imup400 = imag(loopup400)
let loopup450 = -v(xup450.ctlamp)/v(xup450.ctlpump)
let reup450 = real(loopup450)
let imup450 = imag(loopup450)
let loopdown250 = -v(xdown250.ctlamp)/v(xdown250.ctlpump)
let redown250 = real(loopdown250)
let imdown250 = imag(loopdown250)
let loopdown300 = -v(xdown300.ctlamp)/v(xdown300.ctlpump)
let redown300 = real(loopdown300)
let imdown300 = imag(loopdown300)
let loopdown350 = -v(xdown350.ctlamp)/v(xdown350.ctlpump)
let redown350 = real(loopdown350)
let imdown350 = imag(loopdown350)
let loopdown400 = -v(xdown400.ctlamp)/v(xdown400.ctlpump)
let redown400 = real(loopdown400)
let imdown400 = imag(loopdown400)
let loopdown450 = -v(xdown450.ctlamp)/v(xdown450.ctlpump)
let redown450 = real(loopdown450)
let imdown450 = imag(loopdown450)
wrdata cp_ac.dat reup250 imup250 reup300 imup300 reup350 imup350 reup400 imup400 reup450 imup450 redown250 imdown250 redown300 imdown300 redown350 imdown350 redown400 imdown400 redown450 imdown450
.endc
.end
