# Hosta sinc3 decimator, ORFS on sky130hd

export DESIGN_NAME     = hosta_sinc3
export DESIGN_NICKNAME = hosta_sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES = $(HOSTA_ROOT)/rtl/hosta_sinc3.sv
export SDC_FILE      = $(HOSTA_ROOT)/flow/hosta_sinc3.sdc

# Skip abc in coarse synthesis, which keeps the adders fast on sky130hd
export SYNTH_ARGS = -noabc

# Repair at both Liberty corners
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Size the die
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75
