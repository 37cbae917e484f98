* Oscillator band bank

.subckt vco_bank vdd vss node band3 band2 band1 band0

* Use gate capacitance, not ideal capacitors, because it grows at ff where the ring current is largest
* and so narrows the spread of the slowest band over the corners.

* fixed gate capacitor, sets the top band
Nfixed vdd node vdd vdd pmos_slvt l=100n nfin=34 $ holds the top step under 5.5 % at ff_cold

* binary gate capacitors, about 0.2 fF a fin
Ncap3 plate3 node plate3 vdd pmos_slvt l=100n nfin=64 $ eight times the unit
Ncap2 plate2 node plate2 vdd pmos_slvt l=100n nfin=32 $ four times the unit
Ncap1 plate1 node plate1 vdd pmos_slvt l=100n nfin=16 $ twice the unit
Ncap0 plate0 node plate0 vdd pmos_slvt l=100n nfin=8 $ unit, sets the step into the top band

* plate switches to vdd, a high bit takes its capacitor out
Nswitch3 plate3 band3 vdd vdd pmos_lvt l=20n nfin=16 $ on resistance well below the capacitor's reactance
Nswitch2 plate2 band2 vdd vdd pmos_lvt l=20n nfin=8 $ scaled with its capacitor
Nswitch1 plate1 band1 vdd vdd pmos_lvt l=20n nfin=4 $ scaled with its capacitor
Nswitch0 plate0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ scaled with its capacitor

* wire loads
Cplate3 plate3 vss {0.15f*wl}
Cplate2 plate2 vss {0.15f*wl}
Cplate1 plate1 vss {0.15f*wl}
Cplate0 plate0 vss {0.15f*wl}
.ends vco_bank
