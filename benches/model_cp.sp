legpll model fit: pump up and down currents of every trim code against vctrl
.include header.spice
.include cells.spice
.include spice/cp.sp
.include benches/drivers.sp
.include benches/cp_site.sp

* supplies: the pump and bias, the bench drivers apart
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vhigh high 0 {vdd}

* Every site's output follows the control voltage, and the follower's current is the pump's.
vctrl control 0 0.25

* The fit adds one site a run. Six power-up runs of one site each (code 0 and each bit alone with
* up on, code 0 with both on) give every site its node sets, and each site's run is a DC sweep of
* vctrl. The down sites run with both switches on and give the net current into out. With all
* twenty sites in one deck the operating point falls into gmin stepping at ss_cold.
.end
