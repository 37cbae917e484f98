legpll model fit: oscillator gate filters released from the bypass
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param vctrl=0.35
.param vtail=0.45
.param step=10m
.param fall=30n
.param stop=3.5u

* supplies at their level: the stage has an operating point, where hold high leaves both filters settled
vdd vdd 0 {vdd}

* hold high through the control step, then released as in TRACK
vlevel level 0 pwl(0 {vdd} {fall} {vdd} {fall+20p} 0)
xhold vdd 0 level hold codebit
Cwhold hold 0 {1f*wl}

* bias, with the pump's reference diode on icp_ref
xbias vdd 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4 $ the pump's reference diode
Cwivco ivco_ref 0 {1f*wl}
Cwicp icp_ref 0 {1f*wl}

* Step the control up early, for the stage's control slope into the same held vtail.
vctl vctrl 0 pwl(0 {vctrl-step} 5n {vctrl-step} 6n {vctrl})
xvi vdd 0 vctrl ivco_ref hold vtail vco_vi

* vtail held at its mean in oscillation, its current sensed
vtail vtail 0 {vtail}

* Take coarse steps, since after the release only the two filter nodes move, but tight tolerances,
* since the release moves the current by about a hundredth of the header's reltol.
.options reltol=1e-6 abstol=1e-13 vntol=1e-9
.tran 0.5n {stop} 0 2n
.control
run
wrdata model_release.dat i(vtail) v(hold)
.endc
.end
