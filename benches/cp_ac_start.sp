legpll charge pump loop-gain sites from power-up
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0 ramp=1n

* Close the break for the power-up. Through 1 G and 1 uF the pump side of ctl would hold its
* starting level for seconds.
.param rbreak=1 cinject=1f
.include benches/cp_ac_sites.sp

* Start ctl near its working level. From zero the amplifier slews for some 200 ns through its
* compensation capacitor.
.ic v(xup250.ctlamp)=0.33 v(xup250.ctlpump)=0.33
.ic v(xup300.ctlamp)=0.33 v(xup300.ctlpump)=0.33
.ic v(xup350.ctlamp)=0.33 v(xup350.ctlpump)=0.33
.ic v(xup400.ctlamp)=0.33 v(xup400.ctlpump)=0.33
.ic v(xup450.ctlamp)=0.33 v(xup450.ctlpump)=0.33
.ic v(xdown250.ctlamp)=0.33 v(xdown250.ctlpump)=0.33
.ic v(xdown300.ctlamp)=0.33 v(xdown300.ctlpump)=0.33
.ic v(xdown350.ctlamp)=0.33 v(xdown350.ctlpump)=0.33
.ic v(xdown400.ctlamp)=0.33 v(xdown400.ctlpump)=0.33
.ic v(xdown450.ctlamp)=0.33 v(xdown450.ctlpump)=0.33

.options chgtol=1e-16

* keep the last 0.2 ns only
.tran 20p 60n 59.8n 100p uic

.control
run
set filetype=ascii
write cp_ac_start.raw all
.endc
.end
