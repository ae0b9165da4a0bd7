###############################################################################
# Created by write_sdc
###############################################################################
current_design mdll_logic
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref_i}]
set_input_delay 3.0000 -clock [get_clocks {clk_ref}] -max -add_delay [get_ports {early_i}]
set_timing_derate -early 0.9500
