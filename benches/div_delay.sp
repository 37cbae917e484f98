* divider delay at the loop's frequency, N = 8
.include header.spice
.include cells.spice
.include spice/divider.sp
.include benches/drivers.sp

.param freq=3.2e9
.param tstop=13.7n
.param tmax=6.25p

* the step control of the counting deck, which stalls with the default chgtol
.options chgtol=1e-16

* fb loads, one detector input and one lock-detector flop
Xpfd vdd 0 0 fb vdd up upb dn dnb pfd
Xlate vdd 0 0 fb late ld_flop
Cfb fb 0 {1f*wl}

* supply ramp, then the clock through the tap's driver
Vdd vdd 0 pwl(0 0 1n {vdd})
Vclock source 0 pulse(0 {vdd} 1.2n 20p 20p {0.5/freq-20p} {1/freq})
Xclock vdd 0 source clk tapdriver
Xsa vdd 0 vdd sa codeinverter
Xsb vdd 0 vdd sb codeinverter
Xdivider vdd 0 clk sa sb fb divider
Cclk clk 0 {1f*wl}

.tran {tmax} {tstop} 0 {tmax}

.control
save v(clk) v(fb)
run
wrdata div_delay.dat v(clk) v(fb)
.endc
.end
