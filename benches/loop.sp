legpll closed loop at one corner
.include header.spice
.include cells.spice
.include spice/cp.sp
.include spice/vco.sp
.include spice/divider.sp
.include spice/lockdet.sp
.include spice/pll.sp

.param band3=0 band2=1 band1=1 band0=1
.param trim3=1 trim2=0 trim1=1 trim0=0
.param s1=0 s0=0
.param ldsel1=0 ldsel0=1
.param hold=0
.param t_release=12n
.param vctrl0=0.35
.param t_align=0.5n
.param t_step=15n
.param phase_step=100p
.param t_stop=600n
.param t_save=0
.param max_step=3p

* supplies: the PLL on its own, the bench drivers apart
* supplies ramp from zero: the dynamic flops give no operating point otherwise
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* code drivers: an inverter pair each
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
vt3 lt3 0 pwl(0 0 100p {trim3*vdd})
vt2 lt2 0 pwl(0 0 100p {trim2*vdd})
vt1 lt1 0 pwl(0 0 100p {trim1*vdd})
vt0 lt0 0 pwl(0 0 100p {trim0*vdd})
vs1 ls1 0 pwl(0 0 100p {s1*vdd})
vs0 ls0 0 pwl(0 0 100p {s0*vdd})
vl1 ll1 0 pwl(0 0 100p {ldsel1*vdd})
vl0 ll0 0 pwl(0 0 100p {ldsel0*vdd})
vh lhold 0 pwl(0 0 100p {vdd} {t_release} {vdd} {t_release+20p} {hold*vdd})
xb3 vbench 0 lb3 band3 codebit
xb2 vbench 0 lb2 band2 codebit
xb1 vbench 0 lb1 band1 codebit
xb0 vbench 0 lb0 band0 codebit
xt3 vbench 0 lt3 trim3 codebit
xt2 vbench 0 lt2 trim2 codebit
xt1 vbench 0 lt1 trim1 codebit
xt0 vbench 0 lt0 trim0 codebit
xs1 vbench 0 ls1 s1 codebit
xs0 vbench 0 ls0 s0 codebit
xl1 vbench 0 ll1 ldsel1 codebit
xl0 vbench 0 ll0 ldsel0 codebit
xh vbench 0 lhold hold codebit
vpd pd 0 0
vpre pre 0 0
vps1 psel1 0 0
vps0 psel0 0 0
vcal calen 0 0

* reference: 400 MHz, stepped by phase_step at t_step, through an inverter chain
vra ra 0 pulse(0 {vdd} {t_align} 20p 20p 1.23n 2.5n)
vrb rb 0 pulse(0 {vdd} {t_align+phase_step} 20p 20p 1.23n 2.5n)
bref rsel 0 v = time < {t_step} ? v(ra) : v(rb)
rsrc rsel rdrv 200
Nrp1 rmid rdrv vbench vbench pmos_lvt l=20n nfin=3
Nrn1 rmid rdrv 0 0 nmos_lvt l=20n nfin=2
Nrp2 ref rmid vbench vbench pmos_lvt l=20n nfin=6
Nrn2 ref rmid 0 0 nmos_lvt l=20n nfin=4

* the loop
xpll vdd 0 pd ref s1 s0 band3 band2 band1 band0 trim3 trim2 trim1 trim0 hold pre psel1 psel0
+ calen q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ldsel1 ldsel0
+ ck0 ck90 ck180 ck270 fb early late pll

* preset the filter
.ic v(xpll.vctrl)={vctrl0} v(xpll.c1)={vctrl0}

* start from zero with the supplies, so that the preset holds at every corner
.tran {max_step} {t_stop} {t_save} {max_step} uic
.control
run
wrdata loop.dat v(ref) v(fb) v(xpll.vctrl) i(vdd) v(xpll.tap) v(xpll.up) v(xpll.dn)
.endc
.end
