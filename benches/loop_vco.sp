legpll oscillator in the loop's conditions
.include header.spice
.include cells.spice
.include spice/vco.sp
.include spice/divider.sp

.param band3=0 band2=1 band1=1 band0=1
.param vctrl=0.35
.param t_stop=4n
.param max_step=3p

* supplies ramp from zero: the dynamic flops give no operating point otherwise
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* code drivers
.subckt codebit vdd vss level out
Np1 mid level vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid level vss vss nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=1
Cmid mid vss {0.15f*wl}
Cout out vss {1f*wl}
.ends codebit
vb3 lb3 0 pwl(0 0 100p {band3*vdd})
vb2 lb2 0 pwl(0 0 100p {band2*vdd})
vb1 lb1 0 pwl(0 0 100p {band1*vdd})
vb0 lb0 0 pwl(0 0 100p {band0*vdd})
xb3 vbench 0 lb3 band3 codebit
xb2 vbench 0 lb2 band2 codebit
xb1 vbench 0 lb1 band1 codebit
xb0 vbench 0 lb0 band0 codebit

* bias with the pump's reference diode as load
xbias vdd 0 0 icp_ref ivco_ref bias
Npump icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4

* oscillator, control from the filter's node
vctl vctrl 0 {vctrl}
xvco vdd 0 vctrl ivco_ref band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco
xdiv vdd 0 tap 0 0 fb divider
cs0 ck0 0 20f
cs90 ck90 0 20f
cs180 ck180 0 20f
cs270 ck270 0 20f

* start from zero with the supplies, so that the preset holds at every corner
.tran {max_step} {t_stop} 0 {max_step} uic
.control
run
wrdata vco.dat v(tap) i(vdd)
.endc
.end
