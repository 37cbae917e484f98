legpll model fit: oscillator band table over and around the preset taps, four bands a run
.include header.spice
.include cells.spice
.include spice/vco.sp
.include benches/drivers.sp

.param start=2n
.param plateau=1.6n
.param edge=20p
* the two top code bits, held through the run, and the bands counted from there
.param b3=0 b2=0 bands=4

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* Count the band up once every seven plateaus; a bit set by b3 or b2 stays high (both levels vdd).
vlevel0 level0 0 pulse(0 {vdd} {start+7*plateau} {edge} {edge} {7*plateau-edge} {14*plateau})
vlevel1 level1 0 pulse(0 {vdd} {start+14*plateau} {edge} {edge} {14*plateau-edge} {28*plateau})
vlevel2 level2 0 pulse({b2*vdd} {vdd} {start+28*plateau} {edge} {edge} {28*plateau-edge} {56*plateau})
vlevel3 level3 0 pulse({b3*vdd} {vdd} {start+56*plateau} {edge} {edge} {56*plateau-edge} {112*plateau})
xcode3 vbench 0 level3 band3 codebit strength=2
xcode2 vbench 0 level2 band2 codebit strength=2
xcode1 vbench 0 level1 band1 codebit strength=2
xcode0 vbench 0 level0 band0 codebit strength=2

* Step the control over 4 to 10 fourteenths of vdd, the preset taps among them, up in even bands and
* back down in odd ones, so every step is a fourteenth.
.param lev0={4*vdd/14} lev1={5*vdd/14} lev2={6*vdd/14} lev3={7*vdd/14} lev4={8*vdd/14} lev5={9*vdd/14} lev6={10*vdd/14}
vcontrol vctrl 0 pwl(0 {lev0} {start+edge} {lev0} {start+1*plateau} {lev0} {start+1*plateau+edge} {lev1}
+ {start+2*plateau} {lev1} {start+2*plateau+edge} {lev2} {start+3*plateau} {lev2} {start+3*plateau+edge} {lev3}
+ {start+4*plateau} {lev3} {start+4*plateau+edge} {lev4} {start+5*plateau} {lev4} {start+5*plateau+edge} {lev5}
+ {start+6*plateau} {lev5} {start+6*plateau+edge} {lev6} {start+7*plateau} {lev6} {start+7*plateau+edge} {lev6}
+ {start+8*plateau} {lev6} {start+8*plateau+edge} {lev5} {start+9*plateau} {lev5} {start+9*plateau+edge} {lev4}
+ {start+10*plateau} {lev4} {start+10*plateau+edge} {lev3} {start+11*plateau} {lev3} {start+11*plateau+edge} {lev2}
+ {start+12*plateau} {lev2} {start+12*plateau+edge} {lev1} {start+13*plateau} {lev1} {start+13*plateau+edge} {lev0}
+ {start+14*plateau} {lev0} {start+14*plateau+edge} {lev0}) r={start+edge}

* bias, with the pump's reference diode on icp_ref
xbias vbench 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vbench vbench pmos_lvt l=40n nfin=4 $ the pump's reference diode

* calibration state: hold high, the oscillator's gate filters bypassed
* The script starts both filter nodes at their settled voltages (.ic), from an operating point of the corner.
xhold vbench 0 hold codelevel level=1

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

.tran 3p {start+7*bands*plateau} 0 3p
.save v(tap) v(vctrl) v(xvco.vtail)
.control
run
wrdata model_vco.dat v(tap) v(vctrl) v(xvco.vtail)
.endc
.end
