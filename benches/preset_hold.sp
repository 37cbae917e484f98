legpll control voltage drift with the preset released and the detector held
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param release=160n stop=760n tmax=100p

* supplies, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Hold the clocks low. The detector is held either way, and the run measures leakage, which needs
* none of the edges that would set its time step.
vrefsource refsource 0 0
vfbsource fbsource 0 0
xrefdriver vbench 0 refsource ref clockdriver
xfbdriver vbench 0 fbsource fb clockdriver

* preset to the 0.35 V tap (code 01), then pre falls with hold still high
vprelevel prelevel 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
xpre vbench 0 prelevel pre codebit
xpsel1 vbench 0 0 psel1 codebit
xpsel0 vbench 0 high psel0 codebit

* static codes: hold high, power-down low, trim 10
vhigh high 0 {vdd}
xhold vbench 0 high hold codebit
xpd vbench 0 0 pd codebit
xt3 vbench 0 high t3 codebit
xt2 vbench 0 0 t2 codebit
xt1 vbench 0 high t1 codebit
xt0 vbench 0 0 t0 codebit

* preset, filter, pump and held detector
xvpreset vdd 0 pre psel1 psel0 vctrl c1 vpreset
xlpf vdd 0 vctrl c1 lpf
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xbias vdd 0 pd icp_ref ivco_ref bias
Nvi ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=32 $ stands in for the oscillator's reference diode
xcp vdd 0 up upb dn dnb icp_ref t3 t2 t1 t0 vctrl cp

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
.options chgtol=1e-16

* Start the filter at the tap and skip the operating point, which does not converge at ss_cold.
.ic v(vctrl)={0.5*vdd} v(c1)={0.5*vdd}

.tran 50p {stop} 0 {tmax} uic

.control
run
wrdata preset_hold.dat v(vctrl) v(c1) v(up) v(dn) v(pre)
.endc
.end
