legpll closed loop at one corner
.include header.spice
.include cells.spice
.include spice/cp.sp
.include spice/vco.sp
.include spice/divider.sp
.include spice/lockdet.sp
.include spice/pll.sp
.include benches/drivers.sp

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
.param resume=0

* supplies: the PLL on its own, the bench drivers apart
* Supplies ramp from zero, since the dynamic flops give no operating point otherwise. A run resumed
* from a saved state (resume=1) starts with every supply and code level up.
vdd vdd 0 pwl(0 {resume*vdd} 100p {vdd})
vbench vbench 0 pwl(0 {resume*vdd} 100p {vdd})

* code drivers
xb3 vbench 0 band3 codelevel level={band3} start={resume}
xb2 vbench 0 band2 codelevel level={band2} start={resume}
xb1 vbench 0 band1 codelevel level={band1} start={resume}
xb0 vbench 0 band0 codelevel level={band0} start={resume}
xt3 vbench 0 trim3 codelevel level={trim3} start={resume}
xt2 vbench 0 trim2 codelevel level={trim2} start={resume}
xt1 vbench 0 trim1 codelevel level={trim1} start={resume}
xt0 vbench 0 trim0 codelevel level={trim0} start={resume}
xs1 vbench 0 s1 codelevel level={s1} start={resume}
xs0 vbench 0 s0 codelevel level={s0} start={resume}
xl1 vbench 0 ldsel1 codelevel level={ldsel1} start={resume}
xl0 vbench 0 ldsel0 codelevel level={ldsel0} start={resume}
vh lhold 0 pwl(0 {resume*vdd} 100p {vdd} {t_release} {vdd} {t_release+20p} {hold*vdd})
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
xref vbench 0 rsel ref refchain

* the loop
xpll vdd 0 pd ref s1 s0 band3 band2 band1 band0 trim3 trim2 trim1 trim0 hold pre psel1 psel0
+ calen q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ldsel1 ldsel0
+ ck0 ck90 ck180 ck270 fb early late pll

* flag wire loads
* An open flag is a node of drain capacitance alone, where trap steps into a NaN at ff_cold.
Cwearly early 0 {1f*wl}
Cwlate late 0 {1f*wl}

* preset the filter
.ic v(xpll.vctrl)={vctrl0} v(xpll.c1)={vctrl0}

* Start from zero with the supplies, so that the preset holds at every corner. A resumed run drops
* uic, so that the operating point sets the devices' internal nodes under the saved node voltages.
.tran {max_step} {t_stop} {t_save} {max_step} uic
.control
run
wrdata loop.dat v(ref) v(fb) v(xpll.vctrl) i(vdd) v(xpll.tap) v(xpll.up) v(xpll.dn) v(xpll.xcp.ctl) v(xpll.c1)
wrnodev loop.ic
.endc
.end
