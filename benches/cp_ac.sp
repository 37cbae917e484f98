legpll charge pump amplifier loop gain
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0 ramp=1n
.include benches/cp_ac_sites.sp

* The bench adds a .nodeset for every node at the end of the power-up run (cp_ac_start), since
* the operating point of the ten sites can fall through gmin and source stepping without one.

* Tian's method at each break: Tv = -v(rep)/v(repamp) with the voltage injected, Ti = -iw/(iw + 1)
* with the current injected, iw the current from the pump side into the amplifier side, and the
* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2).
.control
alter @v.xup250.vbreak[acmag]=1
alter @v.xup300.vbreak[acmag]=1
alter @v.xup350.vbreak[acmag]=1
alter @v.xup400.vbreak[acmag]=1
alter @v.xup450.vbreak[acmag]=1
alter @v.xdown250.vbreak[acmag]=1
alter @v.xdown300.vbreak[acmag]=1
alter @v.xdown350.vbreak[acmag]=1
alter @v.xdown400.vbreak[acmag]=1
alter @v.xdown450.vbreak[acmag]=1
ac dec 20 1k 100g
alter @v.xup250.vbreak[acmag]=0
alter @i.xup250.ibreak[acmag]=1
alter @v.xup300.vbreak[acmag]=0
alter @i.xup300.ibreak[acmag]=1
alter @v.xup350.vbreak[acmag]=0
alter @i.xup350.ibreak[acmag]=1
alter @v.xup400.vbreak[acmag]=0
alter @i.xup400.ibreak[acmag]=1
alter @v.xup450.vbreak[acmag]=0
alter @i.xup450.ibreak[acmag]=1
alter @v.xdown250.vbreak[acmag]=0
alter @i.xdown250.ibreak[acmag]=1
alter @v.xdown300.vbreak[acmag]=0
alter @i.xdown300.ibreak[acmag]=1
alter @v.xdown350.vbreak[acmag]=0
alter @i.xdown350.ibreak[acmag]=1
alter @v.xdown400.vbreak[acmag]=0
alter @i.xdown400.ibreak[acmag]=1
alter @v.xdown450.vbreak[acmag]=0
alter @i.xdown450.ibreak[acmag]=1
ac dec 20 1k 100g
let tvup250 = -ac1.v(xup250.rep)/ac1.v(xup250.repamp)
let iwup250 = -ac2.i(v.xup250.vbreak)
let tiup250 = -iwup250/(iwup250 + 1)
let loopup250 = (tvup250*tiup250 - 1)/(tvup250 + tiup250 + 2)
let reup250 = real(loopup250)
let imup250 = imag(loopup250)
let tvup300 = -ac1.v(xup300.rep)/ac1.v(xup300.repamp)
let iwup300 = -ac2.i(v.xup300.vbreak)
let tiup300 = -iwup300/(iwup300 + 1)
let loopup300 = (tvup300*tiup300 - 1)/(tvup300 + tiup300 + 2)
let reup300 = real(loopup300)
let imup300 = imag(loopup300)
let tvup350 = -ac1.v(xup350.rep)/ac1.v(xup350.repamp)
let iwup350 = -ac2.i(v.xup350.vbreak)
let tiup350 = -iwup350/(iwup350 + 1)
let loopup350 = (tvup350*tiup350 - 1)/(tvup350 + tiup350 + 2)
let reup350 = real(loopup350)
let imup350 = imag(loopup350)
let tvup400 = -ac1.v(xup400.rep)/ac1.v(xup400.repamp)
let iwup400 = -ac2.i(v.xup400.vbreak)
let tiup400 = -iwup400/(iwup400 + 1)
let loopup400 = (tvup400*tiup400 - 1)/(tvup400 + tiup400 + 2)
let reup400 = real(loopup400)
let imup400 = imag(loopup400)
let tvup450 = -ac1.v(xup450.rep)/ac1.v(xup450.repamp)
let iwup450 = -ac2.i(v.xup450.vbreak)
let tiup450 = -iwup450/(iwup450 + 1)
let loopup450 = (tvup450*tiup450 - 1)/(tvup450 + tiup450 + 2)
let reup450 = real(loopup450)
let imup450 = imag(loopup450)
let tvdown250 = -ac1.v(xdown250.rep)/ac1.v(xdown250.repamp)
let iwdown250 = -ac2.i(v.xdown250.vbreak)
let tidown250 = -iwdown250/(iwdown250 + 1)
let loopdown250 = (tvdown250*tidown250 - 1)/(tvdown250 + tidown250 + 2)
let redown250 = real(loopdown250)
let imdown250 = imag(loopdown250)
let tvdown300 = -ac1.v(xdown300.rep)/ac1.v(xdown300.repamp)
let iwdown300 = -ac2.i(v.xdown300.vbreak)
let tidown300 = -iwdown300/(iwdown300 + 1)
let loopdown300 = (tvdown300*tidown300 - 1)/(tvdown300 + tidown300 + 2)
let redown300 = real(loopdown300)
let imdown300 = imag(loopdown300)
let tvdown350 = -ac1.v(xdown350.rep)/ac1.v(xdown350.repamp)
let iwdown350 = -ac2.i(v.xdown350.vbreak)
let tidown350 = -iwdown350/(iwdown350 + 1)
let loopdown350 = (tvdown350*tidown350 - 1)/(tvdown350 + tidown350 + 2)
let redown350 = real(loopdown350)
let imdown350 = imag(loopdown350)
let tvdown400 = -ac1.v(xdown400.rep)/ac1.v(xdown400.repamp)
let iwdown400 = -ac2.i(v.xdown400.vbreak)
let tidown400 = -iwdown400/(iwdown400 + 1)
let loopdown400 = (tvdown400*tidown400 - 1)/(tvdown400 + tidown400 + 2)
let redown400 = real(loopdown400)
let imdown400 = imag(loopdown400)
let tvdown450 = -ac1.v(xdown450.rep)/ac1.v(xdown450.repamp)
let iwdown450 = -ac2.i(v.xdown450.vbreak)
let tidown450 = -iwdown450/(iwdown450 + 1)
let loopdown450 = (tvdown450*tidown450 - 1)/(tvdown450 + tidown450 + 2)
let redown450 = real(loopdown450)
let imdown450 = imag(loopdown450)
wrdata cp_ac.dat reup250 imup250 reup300 imup300 reup350 imup350 reup400 imup400 reup450 imup450 redown250 imdown250 redown300 imdown300 redown350 imdown350 redown400 imdown400 redown450 imdown450
.endc
.end
