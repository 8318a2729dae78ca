# The sequencer rtl/seq.sv through the kit's stock OpenROAD flow (sky130hd). Run by scripts/flow.sh,
# which sets FLOW_ROOT (the project's root) and WORK_HOME (build/flow).
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_ROOT)/rtl/seq.sv
export SDC_FILE        = $(FLOW_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both of the kit's extremes: ss 1.60 V 100 C and ff 1.95 V -40 C ('signoff help closing').
SKY130HD_LIB_DIR       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# About 70 flip-flops and their logic: a small core, loosely placed.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
export TNS_END_PERCENT  = 100

# Two threads (the stock flow takes every core): the flow shares the machine with the simulations.
export NUM_CORES        = 2
