# asstrim_ctrl on sky130hd through the stock OpenROAD flow (flow/run.sh sets ASSTRIM_ROOT)

export DESIGN_NAME     = asstrim_ctrl
export DESIGN_NICKNAME = asstrim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ASSTRIM_ROOT)/rtl/asstrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ASSTRIM_ROOT)/flow/asstrim_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS script
# reads the constraints under this name instead.
export ASSTRIM_SDC = $(SDC_FILE)

# Timing corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.75

# Repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ASSTRIM_ROOT)/flow/post_cts.tcl
