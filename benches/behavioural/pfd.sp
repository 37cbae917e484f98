* phase-frequency detector, behavioural
.subckt pfd vdd vss ref fb hold up upb dn dnb
.param reset_delay=50p
aref [ref fb hold] [dref dfb dhold] sense
aone one_high high
aup one_high dref one_low reset up_d nup_d flop
adn one_high dfb one_low reset dn_d ndn_d flop
aboth [up_d dn_d] both_d and_gate
adelay both_d both_late buffer
areset [both_late dhold] reset or_gate
alow one_low low
aout [up_d nup_d dn_d ndn_d] [up upb dn dnb] drive
.model sense adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model high d_pullup
.model low d_pulldown
.model flop d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=10e-12 ic=0)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_gate d_or(rise_delay=1e-12 fall_delay=1e-12)
.model buffer d_buffer(rise_delay={reset_delay} fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends pfd
