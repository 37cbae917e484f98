legpll bias start-up and reference currents
.include header.spice
.include cells.spice
.include benches/drivers.sp

* supply ramp through a source resistance, the bias current sensed apart
vsupply supply 0 pwl(0 0 1n 0 11n {vdd})
rsource supply vdd 2
vbiassense vdd vddbias 0
vbench vbench 0 {vdd}

* code drivers
vhigh high 0 {vdd}
xpd vbench 0 0 pd codebit
xup vbench 0 0 up codebit
xupb vbench 0 high upb codebit
xdn vbench 0 0 dn codebit
xdnb vbench 0 high dnb codebit
xt3 vbench 0 high t3 codebit
xt2 vbench 0 0 t2 codebit
xt1 vbench 0 high t1 codebit
xt0 vbench 0 0 t0 codebit

* bias under test
xbias vddbias 0 pd icpbias ivcobias bias
vicpsense icpbias icp_ref 0
vivcosense ivcobias ivco_ref 0
cicp icp_ref 0 {1f*wl}
civco ivco_ref 0 {1f*wl}

* loads: a pump and the oscillator's current source, their bias levels ramped with the supply
* A level present while the supply is still at zero stalled the run at 15 ps at ff, 0.735 V, -20 C.
* Leave the oscillator's tail open, so its half milliampere does not load the source resistance.
xpump vdd 0 up upb dn dnb icp_ref t3 t2 t1 t0 ctl out rep cp_pump
vout out 0 pwl(0 0 1n 0 11n {vdd/2})
vctl ctl 0 pwl(0 0 1n 0 11n {0.47*vdd})
* The stage is in the calibration state after power-up, with hold high and its gate filters bypassed.
xhold vbench 0 high hold codebit
Cwhold hold 0 {1f*wl}
xvi vdd 0 vctrl ivco_ref hold vtail vco_vi
vctrl vctrl 0 pwl(0 0 1n 0 11n {vdd/2})

.control
tran 20p 300n 0 50p
let icp = -i(vicpsense)
let ivco = -i(vivcosense)
let supply = i(vbiassense)
wrdata bias.dat icp ivco supply v(vdd)
.endc
.end
