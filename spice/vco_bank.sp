* Oscillator band bank

.subckt vco_bank vdd vss node band3 band2 band1 band0

* Use gate capacitance, not ideal capacitors, because it grows at ff where the ring current is largest
* and so narrows the spread of the slowest band over the corners.

* fixed gate capacitor, sets the top band
Nfixed vdd node vdd vdd pmos_slvt l=100n nfin=40 $ holds the top step near 5.5 % at ff_cold and the top band over 4.1 GHz at ss_hot

* binary gate capacitors, about 0.2 fF a fin
Ncap3 plate3 node plate3 vdd pmos_slvt l=100n nfin=80 $ eight times the unit, the bank wide enough for ss_hot with fast passives
Ncap2 plate2 node plate2 vdd pmos_slvt l=100n nfin=40 $ four times the unit
Ncap1 plate1 node plate1 vdd pmos_slvt l=100n nfin=20 $ twice the unit
Ncap0 plate0 node plate0 vdd pmos_slvt l=100n nfin=10 $ unit, sets the step into the top band

* plate switches to vdd, a high bit takes its capacitor out
Nswitch3 plate3 band3 vdd vdd pmos_lvt l=20n nfin=20 $ on resistance well below the capacitor's reactance
Nswitch2 plate2 band2 vdd vdd pmos_lvt l=20n nfin=10 $ scaled with its capacitor
Nswitch1 plate1 band1 vdd vdd pmos_lvt l=20n nfin=5 $ scaled with its capacitor
Nswitch0 plate0 band0 vdd vdd pmos_lvt l=20n nfin=3 $ scaled with its capacitor

* wire loads
Cplate3 plate3 vss {0.15f*wl}
Cplate2 plate2 vss {0.15f*wl}
Cplate1 plate1 vss {0.15f*wl}
Cplate0 plate0 vss {0.15f*wl}
.ends vco_bank
