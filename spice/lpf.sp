* Loop filter

.subckt lpf vdd vss vctrl c1

* zero resistor and main capacitor
Rzero vctrl c1 {3.6k*rscale} $ 6 MHz crossover at trim 4 with the measured 3.2 GHz/V at tt
Cmain c1 vss {20p*cscale} $ zero at 2.2 MHz, and the preset taps settle onto it in 64 cycles

* ripple capacitor
Cripple vctrl vss {1.5p*cscale} $ pole at 31 MHz, 59 degrees of margin
.ends lpf
