* Loop filter

.subckt lpf vdd vss vctrl c1

* zero resistor and main capacitor
Rzero vctrl c1 {3.8k*rscale} $ 6 MHz crossover at trim 2 to 13 over every corner and N with the measured Kvco
Cmain c1 vss {20p*cscale} $ zero at 2.1 MHz, and the preset taps settle onto it in 64 cycles

* ripple capacitor
Cripple vctrl vss {1.1p*cscale} $ pole at 40 MHz, 56 to 64 degrees of margin over the corners
.ends lpf
