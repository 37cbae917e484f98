legpll bias, V-I stage and ring from a supply ramp, hold high
.include header.spice
.include cells.spice
.include spice/vco.sp
.include spice/cp.sp
.include benches/drivers.sp

.param band3=1 band2=0 band1=0 band0=0
.param t_ramp=10n
.param t_stop=600n
.param max_step=3p

* supplies ramp from zero together
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vbench vbench 0 pwl(0 0 {t_ramp} {vdd})

* code drivers, ramped with the supplies
xb3 vbench 0 band3 codelevel level={band3} ramp={t_ramp}
xb2 vbench 0 band2 codelevel level={band2} ramp={t_ramp}
xb1 vbench 0 band1 codelevel level={band1} ramp={t_ramp}
xb0 vbench 0 band0 codelevel level={band0} ramp={t_ramp}

* BIAS state: powered up, hold high, the oscillator's gate filters bypassed
vpd pd 0 0
xhold vbench 0 hold codelevel level=1 ramp={t_ramp}

* bias, with the pump on icp_ref
xbias vdd 0 pd icp_ref ivco_ref bias

* the pump at trim code 0, its least current and so its slowest biases, idle as in BIAS (the
* detector held in reset leaves up and dn low) with its output at the 0.35 V tap
xt3 vbench 0 t3 codelevel level=0 ramp={t_ramp}
xt2 vbench 0 t2 codelevel level=0 ramp={t_ramp}
xt1 vbench 0 t1 codelevel level=0 ramp={t_ramp}
xt0 vbench 0 t0 codelevel level=0 ramp={t_ramp}
xup vbench 0 up codelevel level=0 ramp={t_ramp}
xupb vbench 0 upb codelevel level=1 ramp={t_ramp}
xdn vbench 0 dn codelevel level=0 ramp={t_ramp}
xdnb vbench 0 dnb codelevel level=1 ramp={t_ramp}
xcp vdd 0 up upb dn dnb icp_ref t3 t2 t1 t0 vctrl cp

* oscillator, control at the 0.35 V tap, which follows the supply
vctl vctrl 0 pwl(0 0 {t_ramp} {vdd/2})
xvco vdd 0 vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco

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
Cwhold hold 0 {1f*wl}
Cwtap tap 0 {1f*wl}

* start from zero with the supplies
.tran {max_step} {t_stop} 0 {max_step} uic
.save v(tap) @n.xvco.xvi.nptat[ids] @n.xvco.xvi.nfixed[ids] @n.xvco.xvi.nvishare[ids]
+ @n.xbias.nivco[ids] @n.xcp.xpump.nref[ids]
+ v(xcp.xpump.vbp) v(xcp.xpump.vcp) v(xcp.xpump.vbn) v(xcp.xpump.vcn) v(xcp.ctl)
.control
run
let ring = -(@n.xvco.xvi.nptat[ids] + @n.xvco.xvi.nfixed[ids] + @n.xvco.xvi.nvishare[ids])
let ivco = @n.xbias.nivco[ids]
let icp = -@n.xcp.xpump.nref[ids]
wrdata bias_settle.dat v(tap) ring ivco icp v(xcp.xpump.vbp) v(xcp.xpump.vcp) v(xcp.xpump.vbn) v(xcp.xpump.vcn) v(xcp.ctl)
.endc
.end
