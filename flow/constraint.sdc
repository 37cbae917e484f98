# legpll logic constraints (ps, fF)

current_design legpll_logic

# reference clock, 400 MHz
set period 2500
create_clock -name ref -period $period [get_ports clk]
# 25 ps of uncertainty for the reference's jitter, in setup and hold alike
set_clock_uncertainty 25 [get_clocks ref]

# register port and analog inputs, a fifth of the period either side
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $period}] -clock ref $inputs
set_output_delay [expr {0.2 * $period}] -clock ref [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 4 [all_outputs]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
