export DESIGN_NAME = amphora_logic
export DESIGN_NICKNAME = amphora_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(RTL_FILES)
export SDC_FILE = $(PROJECT_FLOW)/amphora_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# slow and fast corners, both repaired
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

export OR_SEED = 1
export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corners.tcl
