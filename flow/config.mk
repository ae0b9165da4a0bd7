# mdll_logic on sky130hd
export DESIGN_NAME     = mdll_logic
export DESIGN_NICKNAME = mdll_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(MDLL_ROOT)/rtl/mdll_pkg.sv \
                       $(filter-out %/mdll_pkg.sv,$(sort $(wildcard $(MDLL_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(MDLL_ROOT)/flow/mdll_logic.sdc

# The stock reader stops at the package import in module headers
export SYNTH_HDL_FRONTEND = slang

# Repair against every corner. The slow libraries are the kit's ss at 1.60 V, the nearest
# below the 1.71 V minimum supply, hot and cold. At that supply the -40 C library is the
# slower for most cells. The fast ones are ff at 1.95 V, hot and cold.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS             = slow_hot slow_cold fast_cold fast_hot
export SLOW_HOT_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_COLD_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The kit's full-adder cells take over 1 ns each at the slow corner, and the lock
# detector's window count chains six of them: let ABC build the adders from gates
export ADDER_MAP_FILE :=

# Port budgets count from the built tree: source the SDC again after clock tree
# synthesis, then repair. The flow unsets SDC_FILE by then.
export FLOW_SDC               = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MDLL_ROOT)/flow/post_cts.tcl
