* oscillator, behavioural
.subckt vco vdd vss vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap
rref vdd ivco_ref 15k
bcode code 0 v = (v(band3) > 0.35 ? 8 : 0) + (v(band2) > 0.35 ? 4 : 0) + (v(band1) > 0.35 ? 2 : 0) + (v(band0) > 0.35 ? 1 : 0)

* band curves in GHz, band 15 the fastest
* The deck must set the curves as global parameters. Band n runs at vco_k3_n v^3 + vco_k2_n v^2
* + vco_k1_n v + vco_k0_n from vco_low to vco_high, and straight on beyond those ends.
bheld held vss v = min(max(v(vctrl, vss), {vco_low}), {vco_high})
xf0 vss vctrl held f0 vco_band k3={vco_k3_0} k2={vco_k2_0} k1={vco_k1_0} k0={vco_k0_0}
xf1 vss vctrl held f1 vco_band k3={vco_k3_1} k2={vco_k2_1} k1={vco_k1_1} k0={vco_k0_1}
xf2 vss vctrl held f2 vco_band k3={vco_k3_2} k2={vco_k2_2} k1={vco_k1_2} k0={vco_k0_2}
xf3 vss vctrl held f3 vco_band k3={vco_k3_3} k2={vco_k2_3} k1={vco_k1_3} k0={vco_k0_3}
xf4 vss vctrl held f4 vco_band k3={vco_k3_4} k2={vco_k2_4} k1={vco_k1_4} k0={vco_k0_4}
xf5 vss vctrl held f5 vco_band k3={vco_k3_5} k2={vco_k2_5} k1={vco_k1_5} k0={vco_k0_5}
xf6 vss vctrl held f6 vco_band k3={vco_k3_6} k2={vco_k2_6} k1={vco_k1_6} k0={vco_k0_6}
xf7 vss vctrl held f7 vco_band k3={vco_k3_7} k2={vco_k2_7} k1={vco_k1_7} k0={vco_k0_7}
xf8 vss vctrl held f8 vco_band k3={vco_k3_8} k2={vco_k2_8} k1={vco_k1_8} k0={vco_k0_8}
xf9 vss vctrl held f9 vco_band k3={vco_k3_9} k2={vco_k2_9} k1={vco_k1_9} k0={vco_k0_9}
xf10 vss vctrl held f10 vco_band k3={vco_k3_10} k2={vco_k2_10} k1={vco_k1_10} k0={vco_k0_10}
xf11 vss vctrl held f11 vco_band k3={vco_k3_11} k2={vco_k2_11} k1={vco_k1_11} k0={vco_k0_11}
xf12 vss vctrl held f12 vco_band k3={vco_k3_12} k2={vco_k2_12} k1={vco_k1_12} k0={vco_k0_12}
xf13 vss vctrl held f13 vco_band k3={vco_k3_13} k2={vco_k2_13} k1={vco_k1_13} k0={vco_k0_13}
xf14 vss vctrl held f14 vco_band k3={vco_k3_14} k2={vco_k2_14} k1={vco_k1_14} k0={vco_k0_14}
xf15 vss vctrl held f15 vco_band k3={vco_k3_15} k2={vco_k2_15} k1={vco_k1_15} k0={vco_k0_15}

* band select
bghz ghz vss v =
+ v(code) < 0.5 ? v(f0, vss) :
+ v(code) < 1.5 ? v(f1, vss) :
+ v(code) < 2.5 ? v(f2, vss) :
+ v(code) < 3.5 ? v(f3, vss) :
+ v(code) < 4.5 ? v(f4, vss) :
+ v(code) < 5.5 ? v(f5, vss) :
+ v(code) < 6.5 ? v(f6, vss) :
+ v(code) < 7.5 ? v(f7, vss) :
+ v(code) < 8.5 ? v(f8, vss) :
+ v(code) < 9.5 ? v(f9, vss) :
+ v(code) < 10.5 ? v(f10, vss) :
+ v(code) < 11.5 ? v(f11, vss) :
+ v(code) < 12.5 ? v(f12, vss) :
+ v(code) < 13.5 ? v(f13, vss) :
+ v(code) < 14.5 ? v(f14, vss) :
+ v(f15, vss)

* phase in cycles: 1 A a GHz into 1 nF
* the integrator starts at zero: no current in the operating point
bfreq 0 phase i = (time > 0 ? 1 : 0) * v(ghz, vss)
cphase phase 0 1e-9
rphase phase 0 1e15

* quadrature outputs
b0 ck0 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * v(phase))))
b90 ck90 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * (v(phase) - 0.25))))
b180 ck180 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * (v(phase) - 0.5))))
b270 ck270 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * (v(phase) - 0.75))))
btap tap vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(2 * pi * v(phase))))
.ends vco

* one band's curve, in GHz, from the control held to the table's range
.subckt vco_band vss vctrl held out k3=0 k2=0 k1=0 k0=0
bcurve out vss v = (({k3} * v(held, vss) + {k2}) * v(held, vss) + {k1}) * v(held, vss) + {k0}
+ + ((3 * {k3} * v(held, vss) + 2 * {k2}) * v(held, vss) + {k1}) * (v(vctrl, vss) - v(held, vss))
.ends vco_band
