legpll preset taps with the detector held and the clocks 5 % apart
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param ref_period=2.5n fb_period=2.381n segment=260n stop=780n tmax=100p

* supplies, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference at 400 MHz, feedback at 420 MHz, each running from clock_on into a segment to its end,
* so that the clocks run through the checked part of each tap and not while the tap settles before
* it; clocks=0 holds both low, for the model fit, which reads the taps and their resistance and needs
* none of the edges that would set the time step
.param clocks=1 clock_on=140n
.param ref_pulses={floor((segment-clock_on)/ref_period)} fb_pulses={floor((segment-clock_on)/fb_period)}
.if (clocks == 1)
* a source a segment, stacked: their pulses never overlap
vref0 ref0 0 pulse(0 {vdd} {clock_on} 20p 20p {ref_period/2-20p} {ref_period} {ref_pulses})
vref1 ref1 ref0 pulse(0 {vdd} {segment+clock_on} 20p 20p {ref_period/2-20p} {ref_period} {ref_pulses})
vref2 refsource ref1 pulse(0 {vdd} {2*segment+clock_on} 20p 20p {ref_period/2-20p} {ref_period} {ref_pulses})
vfb0 fb0 0 pulse(0 {vdd} {clock_on} 20p 20p {fb_period/2-20p} {fb_period} {fb_pulses})
vfb1 fb1 fb0 pulse(0 {vdd} {segment+clock_on} 20p 20p {fb_period/2-20p} {fb_period} {fb_pulses})
vfb2 fbsource fb1 pulse(0 {vdd} {2*segment+clock_on} 20p 20p {fb_period/2-20p} {fb_period} {fb_pulses})
.else
vrefsource refsource 0 0
vfbsource fbsource 0 0
.endif
xrefdriver vbench 0 refsource ref clockdriver
xfbdriver vbench 0 fbsource fb clockdriver

* tap sequence 10, 00, 01 (0.45, 0.25, 0.35 V), a segment each, with pre high throughout
vsel1 sel1level 0 pwl(0 {vdd} {segment} {vdd} {segment+20p} 0)
vsel0 sel0level 0 pwl(0 0 {2*segment} 0 {2*segment+20p} {vdd})
xpsel1 vbench 0 sel1level psel1 codebit
xpsel0 vbench 0 sel0level psel0 codebit

* static codes: pre and hold high, power-down low, trim 10
vhigh high 0 {vdd}
xpre vbench 0 high pre codebit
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

* Start the filter at the low tap, so the first segment also begins with a 0.2 V step, and skip
* the operating point, which does not converge at ss_cold.
.ic v(vctrl)=0.25 v(c1)=0.25

.tran 50p {stop} 0 {tmax} uic

.control
run
wrdata preset.dat v(vctrl) v(c1) v(up) v(dn) v(psel1) v(psel0) v(ref) v(fb)
.endc
.end
