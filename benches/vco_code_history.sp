legpll oscillator band history
.include header.spice
.include cells.spice
.include spice/vco.sp
.include benches/drivers.sp

.param start=2n
.param wait=8n
.param plateau=1.5n
.param held=0
.param edge=20p

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* Switch bits 3 and 2 high at start, or hold them high from the beginning.
vlevel3 level3 0 pwl(0 {held*vdd} {start} {held*vdd} {start+edge} {vdd})
vlevel2 level2 0 pwl(0 {held*vdd} {start} {held*vdd} {start+edge} {vdd})

* Count bands 12 to 15 after the wait, one a plateau.
vlevel1 level1 0 pwl(0 0 {start+wait+2*plateau} 0 {start+wait+2*plateau+edge} {vdd})
vlevel0 level0 0 pulse(0 {vdd} {start+wait+plateau} {edge} {edge} {plateau-edge} {2*plateau})
xcode3 vbench 0 level3 band3 codebit strength=2
xcode2 vbench 0 level2 band2 codebit strength=2
xcode1 vbench 0 level1 band1 codebit strength=2
xcode0 vbench 0 level0 band0 codebit strength=2
vcontrol vctrl 0 0.35

* bias, with the pump's reference diode on icp_ref
xbias vbench 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vbench vbench pmos_lvt l=40n nfin=4 $ the pump's reference diode

* calibration state, the script starts the filter nodes settled
xhold vbench 0 hold codelevel level=1

* oscillator under test
xvco vdd 0 vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco

* loads
xprescaler vbench 0 tap 0 prescaled prescaler
Cprescaled prescaled 0 {1f*wl}
Cstub0 ck0 0 20f
Cstub90 ck90 0 20f
Cstub180 ck180 0 20f
Cstub270 ck270 0 20f
Cwvctrl vctrl 0 {1f*wl}
Cwivco ivco_ref 0 {1f*wl}
Cwicp icp_ref 0 {1f*wl}
Cwhold hold 0 {1f*wl}
Cwtap tap 0 {1f*wl}

.tran 3p {start+wait+4*plateau} 0 3p
.save v(tap) v(xvco.xbank1p.plate3) v(xvco.xbank1p.plate2)
.control
run
wrdata vco_code_history.dat v(tap) v(xvco.xbank1p.plate3) v(xvco.xbank1p.plate2)
.endc
.end
