* Oscillator band bank

.subckt vco_bank vdd vss node band3 band2 band1 band0

* Use gate capacitance, not ideal capacitors, because it grows at ff where the ring current is largest
* and so narrows the spread of the slowest band over the corners.

* fixed gate capacitor, sets the top band
Nfixed vdd node vdd vdd pmos_slvt l=100n nfin=34 $ with the keepers, keeps the top band over 4.1 GHz at ss_hot and with slow passives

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

* plate keepers, on exactly while the plate's switch is off
* An open plate would otherwise float at a level set by the code's history. Each keeper ties it to its
* own ring node and conducts while the node is low, so the plate stays between the rails (0 to 0.37 V at
* tt). The capacitor then stays in a little, and the top band runs about 2.7 % slower.
Nkeep3 plate3 band3 node vss nmos_lvt l=200n nfin=1 $ long and one fin, weak, and off while the bit is low
Nkeep2 plate2 band2 node vss nmos_lvt l=200n nfin=1 $ as on plate3, faster on its smaller capacitor
Nkeep1 plate1 band1 node vss nmos_lvt l=200n nfin=1 $ as on plate3, faster on its smaller capacitor
Nkeep0 plate0 band0 node vss nmos_lvt l=200n nfin=1 $ as on plate3, faster on its smaller capacitor

* wire loads
Cplate3 plate3 vss {0.15f*wl}
Cplate2 plate2 vss {0.15f*wl}
Cplate1 plate1 vss {0.15f*wl}
Cplate0 plate0 vss {0.15f*wl}
.ends vco_bank
