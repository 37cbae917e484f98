legpll phase detector reset pulse and output skew
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param offset=0 period=2.5n stop=13.5n

* supplies, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference and feedback, identical chains
vrefsource refsource 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
vfbsource fbsource 0 pulse(0 {vdd} {1n+offset} 20p 20p {period/2-20p} {period})
xrefdriver vbench 0 refsource ref clockdriver
xfbdriver vbench 0 fbsource fb clockdriver

* static codes: hold and power-down low, trim 10
vhigh high 0 {vdd}
xhold vbench 0 0 hold codebit
xpd vbench 0 0 pd codebit
xt3 vbench 0 high t3 codebit
xt2 vbench 0 0 t2 codebit
xt1 vbench 0 high t1 codebit
xt0 vbench 0 0 t0 codebit

* detector into its pump and filter
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xbias vdd 0 pd icp_ref ivco_ref bias
Nvi ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=32 $ stands in for the oscillator's reference diode
xcp vdd 0 up upb dn dnb icp_ref t3 t2 t1 t0 vctrl cp
xlpf vdd 0 vctrl c1 lpf

* inter-block wire loads
Cref ref 0 {1f*wl}
Cfb fb 0 {1f*wl}
Cup up 0 {1f*wl}
Cupb upb 0 {1f*wl}
Cdn dn 0 {1f*wl}
Cdnb dnb 0 {1f*wl}
Cicp icp_ref 0 {1f*wl}
Civco ivco_ref 0 {1f*wl}
Cvctrl vctrl 0 {1f*wl}
Cc1 c1 0 {1f*wl}

* The device models give the simulator no truncation error of their own, so tighten the
* charge tolerance to let the wire loads hold the step down at each edge. Without it the step
* grows across an edge and the run stops with "timestep too small".
.options trtol=1 chgtol=1e-16

* Start the filter at mid range and skip the operating point, which does not converge at ss_cold
* because the device models return NaN on the way to it.
.ic v(vctrl)=0.35 v(c1)=0.35
.tran 2p {stop} 0 2p uic

.control
run
wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(vctrl)
.endc
.end
