current_design cal_logic

# CLOCK
create_clock -name clk_slice -period 500 [get_ports clk_slice]
set_clock_uncertainty -setup 0.2 [get_clocks clk_slice]
set_clock_uncertainty -hold 0.05 [get_clocks clk_slice]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
# clk_sar is data here. It enters the three-stage synchroniser and gets the same budget as the
# other inputs, which keeps a bound on it.
set inputs [get_ports {clk_sar rst_n cmp code_in[*] code_load}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk_slice -max 50 $inputs
set_input_delay -clock clk_slice -min 0 $inputs
set_output_delay -clock clk_slice -max 50 [all_outputs]
set_output_delay -clock clk_slice -min 0 [all_outputs]
