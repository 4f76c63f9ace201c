# ISEMO test-mode control on the stock OpenROAD flow (sky130hd). Run through flow/run_flow.sh,
# which sets FLOW_WORK (the run folder, outside the sources) and calls $FLOW_HOME's Makefile.
export DESIGN_NAME = isemo_tmctl
export DESIGN_NICKNAME = isemo_tmctl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ISEMO_ROOT)/rtl/isemo_tmctl.sv
export SDC_FILE      = $(ISEMO_ROOT)/flow/isemo_tmctl.sdc

# A few cells: a fixed small die (core 30 x 30 um) instead of a utilisation target.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# Both Liberty corners, slow and fast, with margin past the cell's 1.71-1.89 V, 0-85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export EQUIVALENCE_CHECK = 0
