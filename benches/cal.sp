* calibration counter from power-up through its count window
.include header.spice
.include cells.spice
.include benches/drivers.sp
.include benches/cal_counter.sp

.param freq=2e9
.param start=1.7n
.param pulses=100000
.param idle=0
.param rise=6n
.param fall=246n
.param stop=251.1n
.param tmax=20p

* Tighten the charge tolerance so that the wire loads hold the step down across every edge. The
* compact models report no truncation error of their own, and with the default chgtol the step
* stays long over an edge and the solver stalls.
.options chgtol=1e-15

* A short first window leaves a count behind, so the clear on the second rise is tested.
* Ramp the supply from zero, because the operating point of the dynamic flops fails to converge.
* A 100 ps ramp stalls the solver at ss_cold, so the ramp takes 1 ns and the clock starts after it.
* The clock stops after its pulses with the tap resting at idle (0 low, 1 high).
Vdd vdd 0 pwl(0 0 1n {vdd})
Vclock source 0 pulse({idle*vdd} {(1-idle)*vdd} {start} 20p 20p {0.5/freq-20p} {1/freq} {pulses})
Ven ensource 0 pwl(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0 {rise} 0 {rise+20p} {vdd} {fall} {vdd} {fall+20p} 0)

* tap edges and the window's opening
.meas tran tap_first when v(tap)={0.5*vdd} rise=3 td={start}
.meas tran tap_next when v(tap)={0.5*vdd} rise=4 td={start}
.meas tran tap_last when v(tap)={0.5*vdd} rise=last td={start}
.meas tran en_on when v(en)={0.5*vdd} rise=2

.tran {tmax} {stop} 0 {tmax}

.control
save v(tap) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
run
wrdata cal.dat v(en) v(q0)
wrnodev cal.ic
.endc
.end
