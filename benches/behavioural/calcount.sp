* calibration counter, behavioural (reads zero)
.subckt calcount vdd vss clk en q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
r10 q10 vss 1meg
r9 q9 vss 1meg
r8 q8 vss 1meg
r7 q7 vss 1meg
r6 q6 vss 1meg
r5 q5 vss 1meg
r4 q4 vss 1meg
r3 q3 vss 1meg
r2 q2 vss 1meg
r1 q1 vss 1meg
r0 q0 vss 1meg
.ends calcount
