* calibration counter held with the tap stopped, then its window closed
.include header.spice
.include cells.spice
.include benches/drivers.sp
.include benches/cal_counter.sp

.param idle=0
.param fall=5n
.param stop=6n
.param tmax=20p

* as in cal.sp
.options chgtol=1e-15

* The run starts from the node voltages that the run before it left (.ic lines from the script),
* with the supply up, the tap resting at idle and en high until it falls at fall.
Vdd vdd 0 {vdd}
Vclock source 0 {idle*vdd}
Ven ensource 0 pwl(0 {vdd} {fall} {vdd} {fall+20p} 0)

.tran {tmax} {stop} 0 {tmax}

.control
save v(tap) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
run
wrdata cal.dat v(en) v(q0)
wrnodev cal.ic
* Quit here, because in batch mode ngspice runs a deck with .meas lines a second time after
* the control block.
quit
.endc
.end
