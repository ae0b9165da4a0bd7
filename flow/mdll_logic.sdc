# mdll_logic constraints

set ref_period 10.0
set ckd_period 5.0

# Clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref_i]
create_clock -name clk_ckd -period $ckd_period [get_ports clk_ckd_i]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# REF and the divided ring clock share no source. Every crossing goes through the
# two-flop synchronisers or the Gray count, so the domains are timed apart.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_ckd]

# On-chip variation, early and late on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set data_inputs [get_ports {rst_ni early_i wide_i slip_i reg_we_i reg_addr_i* reg_wdata_i*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_ref_i clk_ckd_i}]
set_load 0.02 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival clk_ref]
set ckd_outside [at_mean_arrival clk_ckd]

# Inputs: the register bus and reset come from REF-domain logic, and the loop flags from
# the PFD and divider, which switch within a REF period of its edge
set_input_delay {*}$ref_outside -max [expr {0.3 * $ref_period}] $data_inputs
set_input_delay {*}$ref_outside -min 0.0 $data_inputs

# Outputs: analog controls and status, read in the REF domain
set_output_delay {*}$ref_outside -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay {*}$ref_outside -min 0.0 [all_outputs]

# The CKD watchdog forces these outputs directly while REF is missing
set ckd_outputs [get_ports {align_o inj_o hold_o locked_o lol_o}]
set_output_delay {*}$ckd_outside -max [expr {0.3 * $ckd_period}] -add_delay $ckd_outputs
set_output_delay {*}$ckd_outside -min 0.0 -add_delay $ckd_outputs
