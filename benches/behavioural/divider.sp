* feedback divider, behavioural
.subckt divider vdd vss clk s1 s0 fb
aclk [clk s1 s0] [dclk ds1 ds0] sense
a8 dclk d8 div8
a9 dclk d9 div9
a10 dclk d10 div10
ainv1 ds1 ns1 inverter
ainv0 ds0 ns0 inverter
apick8 [d8 ns1 ns0] p8 and_gate
apick9 [d9 ds0] p9 and_gate
apick10 [d10 ds1] p10 and_gate
aselect [p8 p9 p10] dfb or_gate
aout [dfb] [fb] drive
.model sense adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model div9 d_fdiv(div_factor=9 high_cycles=4 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model div10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_gate d_or(rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends divider
