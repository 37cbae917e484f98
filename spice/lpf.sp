* Loop filter

.subckt lpf vdd vss vctrl c1

* zero resistor and main capacitor
Rzero vctrl c1 {5.3k*rscale}
Cmain c1 vss {20p*cscale}

* ripple capacitor
Cripple vctrl vss {1.25p*cscale}
.ends lpf
