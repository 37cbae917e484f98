* divider counting at one input frequency
.include header.spice
.include cells.spice
.include spice/divider.sp
.include benches/drivers.sp

.param freq=3.2e9
.param tstop=15n
.param tmax=2p

* Tighten the charge tolerance so that the wire loads hold the step down across every edge. The
* compact models report no truncation error of their own, and with the default chgtol the step
* stays long over an edge and the solver stalls.
.options chgtol=1e-16

* fb loads, one detector input and one lock-detector flop
.subckt fbload vdd vss fb
Xpfd vdd vss vss fb vdd up upb dn dnb pfd
Xlate vdd vss vss fb late ld_flop
Cfb fb vss {1f*wl}
.ends fbload

* Ramp the supplies from zero, because the operating point of the dynamic flops fails to converge.
* A 100 ps ramp stalls the solver at ss_cold, so the ramp takes 1 ns and the clock starts after it.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vdd8 vdd8 0 pwl(0 0 1n {vdd})
Vclock source 0 pulse(0 {vdd} 1.2n 20p 20p {0.5/freq-20p} {1/freq})

* N = 8
Xclock8 vdd 0 source clk8 tapdriver
Xs8a vdd 0 vdd s8a codeinverter
Xs8b vdd 0 vdd s8b codeinverter
Xdiv8 vdd8 0 clk8 s8a s8b fb8 divider
Xload8 vdd 0 fb8 fbload
Cclk8 clk8 0 {1f*wl}

* N = 9
Xclock9 vdd 0 source clk9 tapdriver
Xs9a vdd 0 vdd s9a codeinverter
Xs9b vdd 0 0 s9b codeinverter
Xdiv9 vdd 0 clk9 s9a s9b fb9 divider
Xload9 vdd 0 fb9 fbload
Cclk9 clk9 0 {1f*wl}

* N = 10
Xclock10 vdd 0 source clk10 tapdriver
Xs10a vdd 0 0 s10a codeinverter
Xs10b vdd 0 vdd s10b codeinverter
Xdiv10 vdd 0 clk10 s10a s10b fb10 divider
Xload10 vdd 0 fb10 fbload
Cclk10 clk10 0 {1f*wl}

.tran {tmax} {tstop} 0 {tmax}

.control
save v(clk8) v(fb8) v(fb9) v(fb10) i(vdd8)
run
wrdata div.dat v(clk8) v(fb8) v(fb9) v(fb10) i(vdd8)
.endc
.end
