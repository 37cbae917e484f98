legpll quadrature outputs at 3.2 GHz, mismatch run
.include header.spice
.include cells.spice
.include spice/vco.sp
.include benches/drivers.sp

.param band3=0
.param band2=1
.param band1=1
.param band0=1
.param stop=3n

* supplies, ramped so that no operating point is needed
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* one oscillator as the quadrature bench runs it, with its own bias, code drivers and loads
.subckt site vdd vbench vss vctrl ck0 ck90 ck180 ck270
xcode3 vbench vss band3 codelevel level={band3} strength=2
xcode2 vbench vss band2 codelevel level={band2} strength=2
xcode1 vbench vss band1 codelevel level={band1} strength=2
xcode0 vbench vss band0 codelevel level={band0} strength=2
xbias vbench vss vss icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vbench vbench pmos_lvt l=40n nfin=4 $ the pump's reference diode
xhold vbench vss hold codelevel level=1
xvco vdd vss vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco
xprescaler vbench vss tap vss prescaled prescaler
Cprescaled prescaled vss {1f*wl}
Cstub0 ck0 vss 20f
Cstub90 ck90 vss 20f
Cstub180 ck180 vss 20f
Cstub270 ck270 vss 20f
Cwvctrl vctrl vss {1f*wl}
Cwivco ivco_ref vss {1f*wl}
Cwicp icp_ref vss {1f*wl}
Cwhold hold vss {1f*wl}
Cwtap tap vss {1f*wl}
.ends site

.tran 1p {stop} 0 1p
.end
