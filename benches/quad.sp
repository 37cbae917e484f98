legpll quadrature outputs at 3.2 GHz
.include header.spice
.include cells.spice
.include spice/vco.sp
.include benches/drivers.sp

.param band3=1
.param band2=1
.param band1=1
.param band0=1
.param vctrl=0.35
.param stop=3.5n

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* band code drivers
xcode3 vbench 0 band3 codelevel level={band3} strength=2
xcode2 vbench 0 band2 codelevel level={band2} strength=2
xcode1 vbench 0 band1 codelevel level={band1} strength=2
xcode0 vbench 0 band0 codelevel level={band0} strength=2

* bias, with the pump's reference diode on icp_ref
xbias vbench 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vbench vbench pmos_lvt l=40n nfin=4 $ the pump's reference diode

* calibration state: hold high, the oscillator's gate filters bypassed
* The script starts both filter nodes at their settled voltages (.ic), from an operating point of the corner.
xhold vbench 0 hold codelevel level=1

* oscillator under test
vcontrol vctrl 0 {vctrl}
xvco vdd 0 vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco

* loads: the prescaler on the tap, stubs on the outputs
xprescaler vbench 0 tap 0 prescaled prescaler
Cprescaled prescaled 0 {1f*wl}
Cstub0 ck0 0 20f
Cstub90 ck90 0 20f
Cstub180 ck180 0 20f
Cstub270 ck270 0 20f

* wire loads between blocks
Cwvctrl vctrl 0 {1f*wl}
Cwivco ivco_ref 0 {1f*wl}
Cwicp icp_ref 0 {1f*wl}
Cwhold hold 0 {1f*wl}
Cwtap tap 0 {1f*wl}

.tran 1p {stop} 0 1p
.save v(ck0) v(ck90) v(ck180) v(ck270)
.control
run
wrdata quad.dat v(ck0) v(ck90) v(ck180) v(ck270)
.endc
.end
