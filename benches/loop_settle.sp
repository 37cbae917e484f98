legpll loop settling, behavioural oscillator and divider
.include header.spice
.include cells.spice
.include spice/cp.sp
.include spice/lockdet.sp
.include benches/behavioural/oscillator_divider.sp

.param trim3=1 trim2=0 trim1=1 trim0=0
.param ldsel1=0 ldsel0=1
.param vctrl0=0.35
.param f0=3.2g k1=3.7g k2=0 v0=0.35 n=8 delay=50p
.param t_align=0.5n
.param t_release=12n
.param t_step=15n
.param phase_step=100p
.param t_stop=400n
.param max_step=20p

* tighten the charge tolerance so that the step shrinks at every clock edge and grows between them
.options chgtol=1e-16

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
vt3 lt3 0 pwl(0 0 100p {trim3*vdd})
vt2 lt2 0 pwl(0 0 100p {trim2*vdd})
vt1 lt1 0 pwl(0 0 100p {trim1*vdd})
vt0 lt0 0 pwl(0 0 100p {trim0*vdd})
vl1 ll1 0 pwl(0 0 100p {ldsel1*vdd})
vl0 ll0 0 pwl(0 0 100p {ldsel0*vdd})
vh lhold 0 pwl(0 0 100p {vdd} {t_release} {vdd} {t_release+20p} 0)
xt3 vbench 0 lt3 trim3 codebit
xt2 vbench 0 lt2 trim2 codebit
xt1 vbench 0 lt1 trim1 codebit
xt0 vbench 0 lt0 trim0 codebit
xl1 vbench 0 ll1 ldsel1 codebit
xl0 vbench 0 ll0 ldsel0 codebit
xh vbench 0 lhold hold codebit
vpd pd 0 0
vpre pre 0 0
vps1 psel1 0 0
vps0 psel0 0 0

* reference: 400 MHz, stepped by phase_step at t_step, through an inverter chain
vra ra 0 pulse(0 {vdd} {t_align} 20p 20p 1.23n 2.5n)
vrb rb 0 pulse(0 {vdd} {t_align+phase_step} 20p 20p 1.23n 2.5n)
bref rsel 0 v = time < {t_step} ? v(ra) : v(rb)
rsrc rsel rdrv 200
Nrp1 rmid rdrv vbench vbench pmos_lvt l=20n nfin=3
Nrn1 rmid rdrv 0 0 nmos_lvt l=20n nfin=2
Nrp2 ref rmid vbench vbench pmos_lvt l=20n nfin=6
Nrn2 ref rmid 0 0 nmos_lvt l=20n nfin=4
Crmid rmid 0 {0.15f*wl}

* the loop: transistor bias, detector, pump, filter, preset and lock detector
xbias vdd 0 pd icp_ref ivco_ref bias
Nvco ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=8
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp_ref trim3 trim2 trim1 trim0 vctrl cp
xlpf vdd 0 vctrl c1 lpf
xpre vdd 0 pre psel1 psel0 vctrl c1 vpreset
xld vdd 0 ref fb ldsel1 ldsel0 early late lockdet
xosc vdd 0 vctrl fbmodel oscillator_divider f0={f0} k1={k1} k2={k2} v0={v0} n={n} delay={delay}

* the divider's output stage, so the detector sees the edge of the real fb driver
Nfp1 fbn fbmodel vdd vdd pmos_lvt l=20n nfin=2
Nfn1 fbn fbmodel 0 0 nmos_lvt l=20n nfin=2
Nfp2 fb fbn vdd vdd pmos_lvt l=20n nfin=4
Nfn2 fb fbn 0 0 nmos_lvt l=20n nfin=3
Cfbn fbn 0 {0.15f*wl}
Cfbmodel fbmodel 0 {0.15f*wl}

* wire loads between blocks
cw_icp icp_ref 0 {1f*wl}
cw_ivco ivco_ref 0 {1f*wl}
cw_up up 0 {1f*wl}
cw_upb upb 0 {1f*wl}
cw_dn dn 0 {1f*wl}
cw_dnb dnb 0 {1f*wl}
cw_vctrl vctrl 0 {1f*wl}
cw_c1 c1 0 {1f*wl}
cw_fb fb 0 {1f*wl}
cw_ref ref 0 {1f*wl}

* preset the filter
.ic v(vctrl)={vctrl0} v(c1)={vctrl0}

* start from zero with the supplies, so that the preset holds at every corner
.tran {max_step} {t_stop} 0 {max_step} uic
.control
run
wrdata settle.dat v(ref) v(fb) v(vctrl) i(vdd) v(early) v(late)
.endc
.end
