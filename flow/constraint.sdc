current_design sherot_logic

create_clock -name clk -period 250 [get_ports clk]

# inputs move between 25 ns after one falling edge and 25 ns before the next
set inputs [get_ports {code[*] dem_en dem_acc rst_n}]
set_input_delay -clock clk -clock_fall -max 225 $inputs
set_input_delay -clock clk -clock_fall -min 25 $inputs
set_input_transition 1.0 $inputs
set_input_transition 0.2 [get_ports clk]

# The latches close on the falling edge, so no output may move within 0.5 ns
# after it. They open on the rising edge 125 ns later, and every output must
# have settled 5 ns before that edge.
set outputs [get_ports {sel_top[*] sel_mid[*] sel_lsb[*]}]
set_output_delay -clock clk -clock_fall -min -0.5 $outputs
set_output_delay -clock clk -max 5 -add_delay $outputs
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
