legpll oscillator gate filters, settled with the bypass on
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param vctrl=0.35
.param vtail=0.45

vdd vdd 0 {vdd}

* calibration state: hold high, both gate filters bypassed
xhold vdd 0 vdd hold codebit
Cwhold hold 0 {1f*wl}

* bias, with the pump's reference diode on icp_ref
xbias vdd 0 0 icp_ref ivco_ref bias
Npumpdiode icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4 $ the pump's reference diode

* stage under test, vtail held; the filter nodes follow their diodes and barely depend on it
vctl vctrl 0 {vctrl}
xvi vdd 0 vctrl ivco_ref hold vtail vco_vi
vtail vtail 0 {vtail}
Cwivco ivco_ref 0 {1f*wl}
Cwicp icp_ref 0 {1f*wl}

.control
op
print v(xvi.ptatgate) v(xvi.fixedgate) v(vdd) i(vtail) > vco_vi_op.txt
.endc
.end
