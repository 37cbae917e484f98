legpll charge pump loop-gain sites from power-up
.include header.spice
.include cells.spice
.include benches/drivers.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0 ramp=1n

.include benches/cp_ac_sites.sp

* Start ctl near its working level. From zero the amplifier slews for some 200 ns through its
* compensation capacitor.
.ic v(xup250.ctl)=0.33
.ic v(xup300.ctl)=0.33
.ic v(xup350.ctl)=0.33
.ic v(xup400.ctl)=0.33
.ic v(xup450.ctl)=0.33
.ic v(xdown250.ctl)=0.33
.ic v(xdown300.ctl)=0.33
.ic v(xdown350.ctl)=0.33
.ic v(xdown400.ctl)=0.33
.ic v(xdown450.ctl)=0.33

.options chgtol=1e-16

* keep the last 2 ns, whose mean starts the loop-gain run
.tran 20p 60n 58n 100p uic

.control
run
set filetype=ascii
write cp_ac_start.raw all
.endc
.end
