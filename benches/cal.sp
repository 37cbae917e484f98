* calibration counter from power-up through its count window
.include header.spice
.include cells.spice
.include benches/drivers.sp
.include benches/cal_counter.sp

.param freq=2e9
.param start=1.7n
.param pulses=100000
.param idle=0
.param rise=4.5n
.param fall=244.5n
.param stop=249.6n
.param tmax=20p
.param tight=1e-15
.param loose=3e-15
.param trtol=7
.param loosen=5.5n
.param tighten=243.5n

* Tighten the charge tolerance so that the wire loads hold the step down across every edge. The
* compact models report no truncation error of their own, and with the default chgtol the step
* stays long over an edge and the solver stalls.
.options chgtol={tight} trtol={trtol}

* A short first window leaves a count behind, so the clear on the second rise is tested.
* Ramp the supply from zero, because the operating point of the dynamic flops fails to converge.
* A 100 ps ramp stalls the solver at ss_cold, so the ramp takes 1 ns and the clock starts after it.
* The clock stops after its pulses with the tap resting at idle (0 low, 1 high).
Vdd vdd 0 pwl(0 0 1n {vdd})
Vclock source 0 pulse({idle*vdd} {(1-idle)*vdd} {start} 20p 20p {0.5/freq-20p} {1/freq} {pulses})
Ven ensource 0 pwl(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0 {rise} 0 {rise+20p} {vdd} {fall} {vdd} {fall+20p} 0)

.csparam loose={loose}
.csparam tight={tight}
.csparam loosen={loosen}
.csparam tighten={tighten}

.tran {tmax} {stop} 0 {tmax}

* Loosen the charge tolerance from loosen to tighten, while the tap alone switches. The supply ramp
* and the en edges stall the solver at the looser tolerance.
* A resume after a stall or after the end of the run starts the whole run again, so the run quits
* after a stall and tighten must come before stop.
* The bench script adds the measurements in a control block of its own, because a deck's .meas
* lines are evaluated where the run first stops.
.control
save v(tap) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

* run at the tight tolerance up to loosen
stop when time > $&loosen
run
if vecmax(time) < $&loosen
  quit
end

* loosen while the tap runs
delete all
option chgtol=$&loose
stop when time > $&tighten
resume
if vecmax(time) < $&tighten
  quit
end

* tighten for the rest
delete all
option chgtol=$&tight
resume
wrdata cal.dat v(en) v(q0)
wrnodev cal.ic
.endc
.end
