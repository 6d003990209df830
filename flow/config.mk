export DESIGN_NAME = inucap_logic
export DESIGN_NICKNAME = inucap_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(INUCAP_ROOT)/rtl/inucap_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(INUCAP_ROOT)/flow/inucap_logic.sdc
export INUCAP_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40

# pins on the top edge met the via stacks of the first row's rail at the default margin
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# both corners are repaired, since the stock flow repairs only the one it is given
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(INUCAP_ROOT)/flow/post_cts.tcl
