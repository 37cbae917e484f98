legpll oscillator in the loop's conditions
.include header.spice
.include cells.spice
.include spice/vco.sp
.include spice/divider.sp
.include benches/drivers.sp

.param band3=0 band2=1 band1=1 band0=1
.param vctrl=0.35
.param t_stop=4n
.param max_step=3p

* supplies ramp from zero: the dynamic flops give no operating point otherwise
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* code drivers
xb3 vbench 0 band3 codelevel level={band3}
xb2 vbench 0 band2 codelevel level={band2}
xb1 vbench 0 band1 codelevel level={band1}
xb0 vbench 0 band0 codelevel level={band0}

* bias with the pump's reference diode as load
xbias vdd 0 0 icp_ref ivco_ref bias
Npump icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4

* calibration state: hold high, the oscillator's gate filters bypassed
* A transistor run starts both filter nodes at their settled voltages (.ic), from an operating point of the corner.
xhold vbench 0 hold codelevel level=1

* oscillator, control from the filter's node
vctl vctrl 0 {vctrl}
xvco vdd 0 vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco
xdiv vdd 0 tap 0 0 fb divider
cs0 ck0 0 20f
cs90 ck90 0 20f
cs180 ck180 0 20f
cs270 ck270 0 20f
Cwhold hold 0 {1f*wl}
* An open fb is a node of drain capacitance alone, where trap steps into a NaN at ff_cold.
Cwfb fb 0 {1f*wl}

* start from zero with the supplies, so that the preset holds at every corner
.tran {max_step} {t_stop} 0 {max_step} uic
.control
run
wrdata vco.dat v(tap) i(vdd)
.endc
.end
