* lock detector, behavioural
.subckt lockdet vdd vss ref fb ldsel1 ldsel0 early late
.param window=38p
ain [ref fb] [dref dfb] sense
aref_late dref dref_late window_delay
afb_late dfb dfb_late window_delay
aone one_high high
alow one_low low
alate dfb dref_late one_low one_low dlate nlate flop
aearly dref dfb_late one_low one_low dearly nearly flop
aout [nearly nlate] [early late] drive
.model sense adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model window_delay d_buffer(rise_delay={window} fall_delay={window})
.model high d_pullup
.model low d_pulldown
.model flop d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model drive dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends lockdet
