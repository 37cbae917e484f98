* calibration counter over one count window
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param freq=2e9
.param start=1.7n
.param pulses=100000
.param idle=0
.param rise=6n
.param fall=246n
.param read=251n
.param tmax=20p

* Tighten the charge tolerance so that the wire loads hold the step down across every edge. The
* compact models report no truncation error of their own, and with the default chgtol the step
* stays long over an edge and the solver stalls.
.options chgtol=1e-15

* tap and enable drivers
Xtap vdd 0 source tap tapdriver
Xen vdd 0 ensource en logicdriver
Ctap tap 0 {1f*wl}
Cen en 0 {1f*wl}

* the prescaler shares the tap, held at divide by 2
Xmc vdd 0 vdd mc codeinverter
Xprescaler vdd 0 tap mc pclk prescaler
Cpclk pclk 0 {2f*wl}

* counter under test
Xcount vdd 0 tap en q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 calcount
Cq10 q10 0 {1f*wl}
Cq9 q9 0 {1f*wl}
Cq8 q8 0 {1f*wl}
Cq7 q7 0 {1f*wl}
Cq6 q6 0 {1f*wl}
Cq5 q5 0 {1f*wl}
Cq4 q4 0 {1f*wl}
Cq3 q3 0 {1f*wl}
Cq2 q2 0 {1f*wl}
Cq1 q1 0 {1f*wl}
Cq0 q0 0 {1f*wl}

* A short first window leaves a count behind, so the clear on the second rise is tested.
* Ramp the supply from zero, because the operating point of the dynamic flops fails to converge.
* A 100 ps ramp stalls the solver at ss_cold, so the ramp takes 1 ns and the clock starts after it.
* The clock stops after its pulses with the tap resting at idle (0 low, 1 high).
Vdd vdd 0 pwl(0 0 1n {vdd})
Vclock source 0 pulse({idle*vdd} {(1-idle)*vdd} {start} 20p 20p {0.5/freq-20p} {1/freq} {pulses})
Ven ensource 0 pwl(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0 {rise} 0 {rise+20p} {vdd} {fall} {vdd} {fall+20p} 0)

* edges and levels for the count
.meas tran tap_first when v(tap)={0.5*vdd} rise=3 td={start}
.meas tran tap_next when v(tap)={0.5*vdd} rise=4 td={start}
.meas tran tap_last when v(tap)={0.5*vdd} rise=last td={start}
.meas tran en_on when v(en)={0.5*vdd} rise=2
.meas tran en_off when v(en)={0.5*vdd} fall=2
.meas tran level10 find v(q10) at={read}
.meas tran level9 find v(q9) at={read}
.meas tran level8 find v(q8) at={read}
.meas tran level7 find v(q7) at={read}
.meas tran level6 find v(q6) at={read}
.meas tran level5 find v(q5) at={read}
.meas tran level4 find v(q4) at={read}
.meas tran level3 find v(q3) at={read}
.meas tran level2 find v(q2) at={read}
.meas tran level1 find v(q1) at={read}
.meas tran level0 find v(q0) at={read}

.tran {tmax} {read+100p} 0 {tmax}

.control
save v(tap) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
run
wrdata cal.dat v(en) v(q0)
.endc
.end
