* Feedback divider, N = 8 + s

.subckt divider vdd vss clk s1 s0 fb

* dual-modulus prescaler
Xprescaler vdd vss clk mc pclk prescaler

* program counter and swallow
Xpcounter vdd vss pclk s1 s0 mc fb pcounter

* wire loads between blocks
Cmc mc vss {1f*wl}
Cpclk pclk vss {1f*wl}
.ends divider
