legpll charge pump charge a cycle with reference and feedback aligned
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param period=2.5n stop=40n ramp=1n

* supplies: the pump, bias and detector, the bench drivers apart
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})

* reference and feedback, identical edges from one source each, shared by the sites
vrefsource refsource 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
vfbsource fbsource 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})

* one detector, bias and pump with the output held, trim 10
.subckt site vdd vbench vss refsource fbsource high out
xrefdriver vbench vss refsource ref clockdriver
xfbdriver vbench vss fbsource fb clockdriver
xhold vbench vss vss hold codebit
xpd vbench vss vss pd codebit
xt3 vbench vss high t3 codebit
xt2 vbench vss vss t2 codebit
xt1 vbench vss high t1 codebit
xt0 vbench vss vss t0 codebit
xpfd vdd vss ref fb hold up upb dn dnb pfd
xbias vdd vss pd icp_ref ivco_ref bias
Nvi ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=32 $ stands in for the oscillator's reference diode
xcp vdd vss up upb dn dnb icp_ref t3 t2 t1 t0 out cp
Cref ref vss {1f*wl}
Cfb fb vss {1f*wl}
Cup up vss {1f*wl}
Cupb upb vss {1f*wl}
Cdn dn vss {1f*wl}
Cdnb dnb vss {1f*wl}
Cicp icp_ref vss {1f*wl}
Civco ivco_ref vss {1f*wl}
.ends site

vhigh high 0 pwl(0 0 {ramp} {vdd})

* the output held at three control voltages
vout250 out250 0 0.25
x250 vdd vbench 0 refsource fbsource high out250 site
vout300 out300 0 0.3
x300 vdd vbench 0 refsource fbsource high out300 site
vout450 out450 0 0.45
x450 vdd vbench 0 refsource fbsource high out450 site

* Start each amplifier output near its working level; from zero it takes some 100 ns to settle.
.ic v(x250.xcp.ctl)=0.33 v(x300.xcp.ctl)=0.33 v(x450.xcp.ctl)=0.33

* Tighter charge tolerance, as in the detector bench, so the step stays short across each edge;
* between edges nothing switches and the step may grow to 20 ps.
.options trtol=1 chgtol=1e-16
.tran 2p {stop} 0 20p uic

.control
run
let i250 = vout250#branch
let i300 = vout300#branch
let i450 = vout450#branch
wrdata cp_charge.dat i250 i300 i450
.endc
.end
