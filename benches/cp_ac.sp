legpll charge pump amplifier loop gain
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0 ramp=1n

* The break closes the loop at DC and opens it far below 1 kHz. The pump gates it leaves off
* the amplifier output are a few fF against its compensation capacitor.
.param rbreak=1g cinject=1u
.include benches/cp_ac_sites.sp

* The bench adds a .nodeset for every node at the end of the power-up run (cp_ac_start), since
* the operating point of the ten sites can fall through gmin and source stepping without one.

.control
ac dec 20 1k 100g
let loopup250 = -v(xup250.ctlamp)/v(xup250.ctlpump)
let reup250 = real(loopup250)
let imup250 = imag(loopup250)
let loopup300 = -v(xup300.ctlamp)/v(xup300.ctlpump)
let reup300 = real(loopup300)
let imup300 = imag(loopup300)
let loopup350 = -v(xup350.ctlamp)/v(xup350.ctlpump)
let reup350 = real(loopup350)
let imup350 = imag(loopup350)
let loopup400 = -v(xup400.ctlamp)/v(xup400.ctlpump)
let reup400 = real(loopup400)
let imup400 = imag(loopup400)
let loopup450 = -v(xup450.ctlamp)/v(xup450.ctlpump)
let reup450 = real(loopup450)
let imup450 = imag(loopup450)
let loopdown250 = -v(xdown250.ctlamp)/v(xdown250.ctlpump)
let redown250 = real(loopdown250)
let imdown250 = imag(loopdown250)
let loopdown300 = -v(xdown300.ctlamp)/v(xdown300.ctlpump)
let redown300 = real(loopdown300)
let imdown300 = imag(loopdown300)
let loopdown350 = -v(xdown350.ctlamp)/v(xdown350.ctlpump)
let redown350 = real(loopdown350)
let imdown350 = imag(loopdown350)
let loopdown400 = -v(xdown400.ctlamp)/v(xdown400.ctlpump)
let redown400 = real(loopdown400)
let imdown400 = imag(loopdown400)
let loopdown450 = -v(xdown450.ctlamp)/v(xdown450.ctlpump)
let redown450 = real(loopdown450)
let imdown450 = imag(loopdown450)
wrdata cp_ac.dat reup250 imup250 reup300 imup300 reup350 imup350 reup400 imup400 reup450 imup450 redown250 imdown250 redown300 imdown300 redown350 imdown350 redown400 imdown400 redown450 imdown450
.endc
.end
