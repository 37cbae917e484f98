legpll noise bench: V-I stage and bias noise into vtail
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param vctrl0=0.31 vtail0=0.44

* supplies and the lock point
vdd vdd 0 {vdd}
vcontrol vctrl 0 {vctrl0}

* bias, with the pump's reference diode on icp_ref
xbias vdd 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4 $ the pump's reference diode

* locked state: hold low, the gate filters in
vlow low 0 0
xhold vdd 0 low hold codebit
Cwhold hold 0 {1f*wl}

* stage under test, vtail held at the ring's mean and its current sensed
xvi vdd 0 vctrl ivco_ref hold vtail vco_vi
vsense vtail vtailx 0
vtail vtailx 0 {vtail0}
hsense sense 0 vsense 1
rsense sense 0 1meg
vin in 0 0 ac 1

* wire loads between blocks
Cwvctrl vctrl 0 {1f*wl}
Cwivco ivco_ref 0 {1f*wl}
Cwicp icp_ref 0 {1f*wl}

.control
option sparse
op
print i(vsense)
noise v(sense) vin dec 10 1k 1g 1
setplot noise1
set filetype=ascii
write noise_vi.raw all
.endc
.end
