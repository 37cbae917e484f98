legpll oscillator band table
.include header.spice
.include cells.spice
.include spice/vco.sp
.include benches/drivers.sp

.param start=2n
.param plateau=1.3n
.param edge=20p

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* Count the band up once every three plateaus, so one run covers the whole table.
vlevel0 level0 0 pulse(0 {vdd} {start+3*plateau} {edge} {edge} {3*plateau-edge} {6*plateau})
vlevel1 level1 0 pulse(0 {vdd} {start+6*plateau} {edge} {edge} {6*plateau-edge} {12*plateau})
vlevel2 level2 0 pulse(0 {vdd} {start+12*plateau} {edge} {edge} {12*plateau-edge} {24*plateau})
vlevel3 level3 0 pulse(0 {vdd} {start+24*plateau} {edge} {edge} {24*plateau-edge} {48*plateau})
xcode3 vbench 0 level3 band3 codebit strength=2
xcode2 vbench 0 level2 band2 codebit strength=2
xcode1 vbench 0 level1 band1 codebit strength=2
xcode0 vbench 0 level0 band0 codebit strength=2

* Step the control 0.25, 0.35, 0.45 V in even bands and back down in odd ones, so every step is 0.1 V.
vcontrol vctrl 0 pwl(0 0.25 {start+edge} 0.25 {start+plateau} 0.25 {start+plateau+edge} 0.35
+ {start+2*plateau} 0.35 {start+2*plateau+edge} 0.45 {start+4*plateau} 0.45 {start+4*plateau+edge} 0.35
+ {start+5*plateau} 0.35 {start+5*plateau+edge} 0.25 {start+6*plateau} 0.25 {start+6*plateau+edge} 0.25) r={start+edge}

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

.tran 3p {start+48*plateau} 0 3p
.save v(tap) i(vdd) v(vctrl)
.control
run
wrdata vco.dat v(tap) i(vdd) v(vctrl)
.endc
.end
