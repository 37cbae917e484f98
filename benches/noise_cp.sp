legpll noise bench: pump noise in its on state
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp

.param vctrl0=0.31
.param trim3=0 trim2=1 trim1=1 trim0=1

* supplies and static levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vt3 t3level 0 {trim3*vdd}
vt2 t2level 0 {trim2*vdd}
vt1 t1level 0 {trim1*vdd}
vt0 t0level 0 {trim0*vdd}

* both switches on, as inside the reset pulse
xup vdd 0 high up upb codepair
xdn vdd 0 high dn dnb codepair
xt3 vdd 0 t3level trim3 codebit
xt2 vdd 0 t2level trim2 codebit
xt1 vdd 0 t1level trim1 codebit
xt0 vdd 0 t0level trim0 codebit

* bias, with the oscillator's reference diode on ivco_ref
xbias vdd 0 low icp_ref ivco_ref bias
Nvi ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=64 $ the oscillator's reference diode

* pump under test, out held at the lock point and its current sensed
xcp vdd 0 up upb dn dnb icp_ref trim3 trim2 trim1 trim0 out cp
vsense out outx 0
vout outx 0 {vctrl0}
hsense sense 0 vsense 1
rsense sense 0 1meg
vin in 0 0 ac 1

* wire loads between blocks
Cwicp icp_ref 0 {1f*wl}
Cwivco ivco_ref 0 {1f*wl}

.control
option sparse
op
print i(vsense)
noise v(sense) vin dec 10 1k 1g 1
setplot noise1
set filetype=ascii
write noise_cp.raw all
.endc
.end
