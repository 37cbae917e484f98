legpll charge pump charge a cycle with reference and feedback aligned
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

* The supplies ramp from zero with hold high and the clocks stopped; the clocks start at clockstart
* and hold falls at release.
.param period=2.5n ramp=1n clockstart=1u release=1u

* supplies: the pump, bias and detector, the bench drivers apart
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})

* reference and feedback, identical edges from one source each, shared by the sites
vrefsource refsource 0 pulse(0 {vdd} {clockstart} 20p 20p {period/2-20p} {period})
vfbsource fbsource 0 pulse(0 {vdd} {clockstart} 20p 20p {period/2-20p} {period})

* hold high through the power-up, low from release
vholdlevel holdlevel 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+20p} 0)

* one detector, bias and pump with the output held, trim 10
.subckt site vdd vbench vss refsource fbsource holdlevel high out
xrefdriver vbench vss refsource ref clockdriver
xfbdriver vbench vss fbsource fb clockdriver
xhold vbench vss holdlevel hold codebit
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

* the output held at five control voltages
vout250 out250 0 0.25
x250 vdd vbench 0 refsource fbsource holdlevel high out250 site
vout300 out300 0 0.3
x300 vdd vbench 0 refsource fbsource holdlevel high out300 site
vout350 out350 0 0.35
x350 vdd vbench 0 refsource fbsource holdlevel high out350 site
vout400 out400 0 0.4
x400 vdd vbench 0 refsource fbsource holdlevel high out400 site
vout450 out450 0 0.45
x450 vdd vbench 0 refsource fbsource holdlevel high out450 site

* The bench adds the run: one transient from power-up with ctl started near its working level, read
* once the amplifier has settled after the release.
.end
