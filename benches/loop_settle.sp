legpll loop settling, behavioural oscillator and divider
.include header.spice
.include cells.spice
.include spice/cp.sp
.include spice/lockdet.sp
.include benches/behavioural/oscillator_divider.sp
.include benches/drivers.sp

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
.param ctl0=0.33

* tighten the charge tolerance so that the step shrinks at every clock edge and grows between them
.options chgtol=1e-16

* supplies ramp from zero: the dynamic flops give no operating point otherwise
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* code drivers
xt3 vbench 0 trim3 codelevel level={trim3}
xt2 vbench 0 trim2 codelevel level={trim2}
xt1 vbench 0 trim1 codelevel level={trim1}
xt0 vbench 0 trim0 codelevel level={trim0}
xl1 vbench 0 ldsel1 codelevel level={ldsel1}
xl0 vbench 0 ldsel0 codelevel level={ldsel0}
vh lhold 0 pwl(0 0 100p {vdd} {t_release} {vdd} {t_release+20p} 0)
xh vbench 0 lhold hold codebit
vpd pd 0 0
vpre pre 0 0
vps1 psel1 0 0
vps0 psel0 0 0

* reference: 400 MHz, stepped by phase_step at t_step, through an inverter chain
vra ra 0 pulse(0 {vdd} {t_align} 20p 20p 1.23n 2.5n)
vrb rb 0 pulse(0 {vdd} {t_align+phase_step} 20p 20p 1.23n 2.5n)
bref rsel 0 v = time < {t_step} ? v(ra) : v(rb)
xref vbench 0 rsel ref refchain

* the loop: transistor bias, detector, pump, filter, preset and lock detector
xbias vdd 0 pd icp_ref ivco_ref bias
Nvco ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=32
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp_ref trim3 trim2 trim1 trim0 vctrl cp
xlpf vdd 0 vctrl c1 lpf
xpre vdd 0 pre psel1 psel0 vctrl c1 vpreset
xld vdd 0 ref fb ldsel1 ldsel0 early late lockdet
xosc vdd 0 vctrl fbmodel oscillator_divider f0={f0} k1={k1} k2={k2} v0={v0} n={n} delay={delay}

* the divider's output stage, so the detector sees the edge of the real fb driver
xfb vdd 0 fbmodel fb fbstage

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
cw_early early 0 {1f*wl}
cw_late late 0 {1f*wl}

* preset the filter
.ic v(vctrl)={vctrl0} v(c1)={vctrl0}

* Hold the filter at its preset until the release. The pump's bias comes up from zero in the first
* 40 ns, and its start moved the floating filter by up to 3 mV, which the oscillator turned into 50 ps
* of phase by the release at ff_hot.
vpin pin 0 {vctrl0}
spin vctrl pin lhold 0 pinswitch
.model pinswitch sw vt={vdd/2} vh=0 ron=10 roff=1e15

* start the pump amplifier near its working level, since it slews for about 100 ns from 0 V
.ic v(xcp.ctl)={ctl0}

* start from zero with the supplies, so that the preset holds at every corner
.tran {max_step} {t_stop} 0 {max_step} uic

* The bench sends the lines after run through a pipe at each pause, so run must come first.
.control
run
wrdata settle.dat v(ref) v(fb) v(vctrl) i(vdd) v(early) v(late) v(xcp.ctl)
.endc
.end
