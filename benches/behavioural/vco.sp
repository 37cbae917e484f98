* oscillator, behavioural
.subckt vco vdd vss vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap
.param f_band0=5.3g step=0.947 kvco_rel=0.5 v_mid=0.35
rref vdd ivco_ref 15k
bcode code 0 v = (v(band3) > 0.35 ? 8 : 0) + (v(band2) > 0.35 ? 4 : 0) + (v(band1) > 0.35 ? 2 : 0) + (v(band0) > 0.35 ? 1 : 0)

* phase in cycles on a 1 F integrator
* the integrator starts at zero: no current in the operating point
bfreq 0 phase i = (time > 0 ? 1 : 0) * {f_band0} * pow({step}, v(code)) * (1 + {kvco_rel} * (v(vctrl, vss) - {v_mid})) * 1e-9
cphase phase 0 1e-9
rphase phase 0 1e15

* quadrature outputs
b0 ck0 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * v(phase))))
b90 ck90 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * (v(phase) - 0.25))))
b180 ck180 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * (v(phase) - 0.5))))
b270 ck270 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * (v(phase) - 0.75))))
btap tap vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * v(phase))))
.ends vco
