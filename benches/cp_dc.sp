legpll charge pump currents against vctrl
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp
.include benches/cp_site.sp

.param nominal3=1 nominal2=0 nominal1=1 nominal0=0

* supplies: the pump and bias, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* code levels
vhigh high 0 {vdd}
vn3 n3 0 {nominal3*vdd}
vn2 n2 0 {nominal2*vdd}
vn1 n1 0 {nominal1*vdd}
vn0 n0 0 {nominal0*vdd}

* up alone and both on at the nominal code, outputs held at vctrl
* The down current is the up current less the net current of the site with both switches on. There
* rep carries the replica alone, so the amplifier's balance holds wherever the idle currents go.
vctrl vup 0 0.35
eboth vboth 0 vup 0 1
xup vdd vbench 0 high 0 n3 n2 n1 n0 vup site
xboth vdd vbench 0 high high n3 n2 n1 n0 vboth site

* up current at codes 0, 8 and 15, held at 0.35 V
vmid mid 0 0.35
etrim0 vtrim0 0 mid 0 1
etrim8 vtrim8 0 mid 0 1
etrim15 vtrim15 0 mid 0 1
xtrim0 vdd vbench 0 high 0 0 0 0 0 vtrim0 site
xtrim8 vdd vbench 0 high 0 high 0 0 0 vtrim8 site
xtrim15 vdd vbench 0 high 0 high high high high vtrim15 site

* The bench adds the sweep after node sets from a power-up run of the same sites.
.end
