* oscillator and feedback divider, behavioural, fitted at one corner
.subckt oscillator_divider vdd vss vctrl fb params: f0=3.2g k1=3.7g k2=0 v0=0.3 n=8 delay=50p

* phase in oscillator cycles on a 1 nF integrator; no current in the operating point
bfreq 0 phase i = (time > 0 ? 1 : 0) * ({f0} + {k1} * (v(vctrl, vss) - {v0}) + {k2} * (v(vctrl, vss) - {v0}) ** 2) * 1e-9
cphase phase 0 1n
rphase phase 0 1e15

* divided output, shifted by the divider's delay at the operating point
bfb fb vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(2 * pi * (v(phase) - {f0 * delay}) / {n})))
.ends oscillator_divider
