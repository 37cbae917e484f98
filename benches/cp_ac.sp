legpll charge pump amplifier loop gain
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0 ramp=1n
.include benches/cp_ac_sites.sp

* The bench adds the sites, each a pump with its amplifier loop broken, and runs this deck twice.
* The power-up run ramps the supplies from zero. Its end gives a .nodeset for every node of the
* loop-gain run, since the operating point of the sites can fall through gmin and source stepping
* without one.
.end
