* Calibration counter with its drivers and loads, for the cal bench's decks

* tap and enable drivers, from the decks' sources on source and ensource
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
