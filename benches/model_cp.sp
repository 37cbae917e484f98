legpll model fit: pump up and down currents of every trim code against vctrl
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param settle=60n plateau=20n ramp=1n

* Ramp the supplies and skip the operating point, which does not converge at ss_cold with this
* many pumps in one deck.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})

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

vhigh high 0 pwl(0 0 {ramp} {vdd})

* Hold every output at the control voltage through a follower, whose current is the pump's. The
* control sits at 0.25 V while the bias and amplifiers settle, then 0.45 V and 0.35 V for a plateau each.
vctrl control 0 pwl(0 0.25 {settle} 0.25 {settle+ramp} 0.45 {settle+plateau} 0.45 {settle+plateau+ramp} 0.35)
* up current at every trim code
eup0 up0 0 control 0 1
xup0 vdd vbench 0 high 0 0 0 0 0 up0 site
eup1 up1 0 control 0 1
xup1 vdd vbench 0 high 0 0 0 0 high up1 site
eup2 up2 0 control 0 1
xup2 vdd vbench 0 high 0 0 0 high 0 up2 site
eup3 up3 0 control 0 1
xup3 vdd vbench 0 high 0 0 0 high high up3 site
eup4 up4 0 control 0 1
xup4 vdd vbench 0 high 0 0 high 0 0 up4 site
eup5 up5 0 control 0 1
xup5 vdd vbench 0 high 0 0 high 0 high up5 site
eup6 up6 0 control 0 1
xup6 vdd vbench 0 high 0 0 high high 0 up6 site
eup7 up7 0 control 0 1
xup7 vdd vbench 0 high 0 0 high high high up7 site
eup8 up8 0 control 0 1
xup8 vdd vbench 0 high 0 high 0 0 0 up8 site
eup9 up9 0 control 0 1
xup9 vdd vbench 0 high 0 high 0 0 high up9 site
eup10 up10 0 control 0 1
xup10 vdd vbench 0 high 0 high 0 high 0 up10 site
eup11 up11 0 control 0 1
xup11 vdd vbench 0 high 0 high 0 high high up11 site
eup12 up12 0 control 0 1
xup12 vdd vbench 0 high 0 high high 0 0 up12 site
eup13 up13 0 control 0 1
xup13 vdd vbench 0 high 0 high high 0 high up13 site
eup14 up14 0 control 0 1
xup14 vdd vbench 0 high 0 high high high 0 up14 site
eup15 up15 0 control 0 1
xup15 vdd vbench 0 high 0 high high high high up15 site

* down current at four trim codes
edown0 down0 0 control 0 1
xdown0 vdd vbench 0 0 high 0 0 0 0 down0 site
edown5 down5 0 control 0 1
xdown5 vdd vbench 0 0 high 0 high 0 high down5 site
edown10 down10 0 control 0 1
xdown10 vdd vbench 0 0 high high 0 high 0 down10 site
edown15 down15 0 control 0 1
xdown15 vdd vbench 0 0 high high high high high down15 site

* Start every amplifier output near its working level. From zero it slews for 100 ns or more
* through its compensation capacitor before the down current is right.
.ic v(xup0.xcp.ctl)=0.3
.ic v(xup1.xcp.ctl)=0.3
.ic v(xup2.xcp.ctl)=0.3
.ic v(xup3.xcp.ctl)=0.3
.ic v(xup4.xcp.ctl)=0.3
.ic v(xup5.xcp.ctl)=0.3
.ic v(xup6.xcp.ctl)=0.3
.ic v(xup7.xcp.ctl)=0.3
.ic v(xup8.xcp.ctl)=0.3
.ic v(xup9.xcp.ctl)=0.3
.ic v(xup10.xcp.ctl)=0.3
.ic v(xup11.xcp.ctl)=0.3
.ic v(xup12.xcp.ctl)=0.3
.ic v(xup13.xcp.ctl)=0.3
.ic v(xup14.xcp.ctl)=0.3
.ic v(xup15.xcp.ctl)=0.3
.ic v(xdown0.xcp.ctl)=0.3
.ic v(xdown5.xcp.ctl)=0.3
.ic v(xdown10.xcp.ctl)=0.3
.ic v(xdown15.xcp.ctl)=0.3

.options chgtol=1e-16
.tran 20p {settle+2*plateau} 0 100p uic

.control
run
let up0 = eup0#branch
let down0 = -edown0#branch
let up1 = eup1#branch
let up2 = eup2#branch
let up3 = eup3#branch
let up4 = eup4#branch
let up5 = eup5#branch
let down5 = -edown5#branch
let up6 = eup6#branch
let up7 = eup7#branch
let up8 = eup8#branch
let up9 = eup9#branch
let up10 = eup10#branch
let down10 = -edown10#branch
let up11 = eup11#branch
let up12 = eup12#branch
let up13 = eup13#branch
let up14 = eup14#branch
let up15 = eup15#branch
let down15 = -edown15#branch
wrdata model_cp.dat v(control) up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 down0 down5 down10 down15
.endc
.end
