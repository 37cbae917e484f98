legpll model fit: loop filter admittance seen from vctrl
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xlpf vdd 0 vctrl c1 lpf

* A unit current drives vctrl, so the node voltage is the filter's impedance.
iprobe 0 vctrl dc 0 ac 1
rbleed vctrl 0 1e15

.control
ac dec 10 10k 10g
let zreal = real(v(vctrl))
let zimag = imag(v(vctrl))
wrdata model_lpf.dat zreal zimag
.endc
.end
