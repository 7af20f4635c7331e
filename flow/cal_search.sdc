set clk_period 62.5
set inputs [get_ports {en rst_n load code_in[*] pwr[*]}]
set outputs [get_ports {code[*] det_rst samp_a samp_b cmp_clk done slice[*]}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en rst_n cmp load code_in[*] pwr[*]}]
set_load 0.01 $outputs

# PORT BUDGETS
# Neighbouring logic on the same clock gets a fifth of the period on each side.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The comparator is strobed by cmp_clk, which rises on the falling edge, so its decision counts from that edge.
set_input_delay {*}$outside -clock_fall -max [expr {0.2 * $clk_period}] [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports cmp]
