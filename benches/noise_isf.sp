legpll noise bench: free-running oscillator at the lock point, kicked
.include header.spice
.include cells.spice
.include spice/vco.sp
.include benches/drivers.sp

.param band3=0 band2=1 band1=0 band0=0
.param vctrl0=0.31
.param stop=90n
.param step=1.5p

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* band code and the lock point's control voltage
xb3 vbench 0 band3 codelevel level={band3} strength=2
xb2 vbench 0 band2 codelevel level={band2} strength=2
xb1 vbench 0 band1 codelevel level={band1} strength=2
xb0 vbench 0 band0 codelevel level={band0} strength=2
vcontrol vctrl 0 {vctrl0}

* bias, with the pump's reference diode on icp_ref
xbias vbench 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vbench vbench pmos_lvt l=40n nfin=4 $ the pump's reference diode

* locked state: hold low, the gate filters in; the bench starts their nodes settled (.ic)
xhold vbench 0 hold codelevel level=0

* oscillator under test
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

* The bench adds the kicks on a ring node and on vtail, and the forced current steps on vtail.
.tran {step} {stop} 0 {step}
.save v(xvco.ring1p) v(xvco.ring1n) v(xvco.ring2p) v(xvco.ring2n) v(xvco.ring3p) v(xvco.ring3n)
+ v(xvco.ring4p) v(xvco.ring4n) v(xvco.vtail) v(tap)
.control
run
wrdata noise_isf.dat v(xvco.ring1p) v(xvco.ring1n) v(xvco.ring2p) v(xvco.ring2n) v(xvco.ring3p)
+ v(xvco.ring3n) v(xvco.ring4p) v(xvco.ring4n) v(xvco.vtail) v(tap)
.endc
.end
