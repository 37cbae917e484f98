legpll quadrature outputs at 3.2 GHz
.include header.spice
.include cells.spice
.include spice/vco.sp

.param band3=1
.param band2=1
.param band1=1
.param band0=1
.param vctrl=0.35
.param stop=3.5n

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* code drivers
.subckt codebit vdd vss level out
Np1 mid level vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid level vss vss nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {0.15f*wl}
.ends codebit
vlevel3 level3 0 pwl(0 0 100p {band3*vdd})
vlevel2 level2 0 pwl(0 0 100p {band2*vdd})
vlevel1 level1 0 pwl(0 0 100p {band1*vdd})
vlevel0 level0 0 pwl(0 0 100p {band0*vdd})
xcode3 vbench 0 level3 band3 codebit
xcode2 vbench 0 level2 band2 codebit
xcode1 vbench 0 level1 band1 codebit
xcode0 vbench 0 level0 band0 codebit

* bias, with the pump's reference diode on icp_ref
xbias vbench 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vbench vbench pmos_lvt l=40n nfin=4 $ the pump's reference diode

* oscillator under test
vcontrol vctrl 0 {vctrl}
xvco vdd 0 vctrl ivco_ref band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco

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
Cwtap tap 0 {1f*wl}
Cwband3 band3 0 {1f*wl}
Cwband2 band2 0 {1f*wl}
Cwband1 band1 0 {1f*wl}
Cwband0 band0 0 {1f*wl}

.tran 1p {stop} 0 1p
.save v(ck0) v(ck90) v(ck180) v(ck270)
.control
run
wrdata quad.dat v(ck0) v(ck90) v(ck180) v(ck270)
.endc
.end
