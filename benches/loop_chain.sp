legpll reference chain and divider output stage delays with the loop's loads
.include header.spice
.include cells.spice
.include spice/lockdet.sp
.include benches/behavioural/oscillator_divider.sp
.include benches/drivers.sp

.param ldsel1=0 ldsel0=1
.param t_align=0.5n
.param f0=3.2g n=8 fb_edge=1.25n
.param t_stop=3n
.param max_step=2p

* supplies ramp from zero: the dynamic flops give no operating point otherwise
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* the detector held: ref and fb see the same inputs as in the loop decks
xh vbench 0 hold codelevel level=1
xl1 vbench 0 ldsel1 codelevel level={ldsel1}
xl0 vbench 0 ldsel0 codelevel level={ldsel0}

* the settling run's divider, its edge at fb_edge, through the output stage
vctl vctrl 0 0.35
xosc vdd 0 vctrl fbmodel oscillator_divider f0={f0} k1=0 k2=0 v0=0.35 n={n} delay={fb_edge}
xfb vdd 0 fbmodel fb fbstage
cw_fb fb 0 {1f*wl}

* reference source and chain, as in loop.sp and loop_settle.sp
vra ra 0 pulse(0 {vdd} {t_align} 20p 20p 1.23n 2.5n)
xref vbench 0 ra ref refchain

* the loads on ref: the detector, the lock detector and the wire
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xld vdd 0 ref fb ldsel1 ldsel0 early late lockdet
cw_ref ref 0 {1f*wl}

.tran {max_step} {t_stop} 0 {max_step} uic
.control
run
wrdata chain.dat v(ref) v(fb)
.endc
.end
