legpll reference chain delay with the loop's loads on ref
.include header.spice
.include cells.spice
.include spice/lockdet.sp
.include benches/drivers.sp

.param ldsel1=0 ldsel0=1
.param t_align=0.5n
.param t_stop=3n
.param max_step=2p

* supplies ramp from zero: the dynamic flops give no operating point otherwise
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})

* the detector held, fb low: ref sees the same inputs as in the loop decks
xh vbench 0 hold codelevel level=1
xl1 vbench 0 ldsel1 codelevel level={ldsel1}
xl0 vbench 0 ldsel0 codelevel level={ldsel0}
vfb fb 0 0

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
wrdata chain.dat v(ref)
.endc
.end
