# Encoder in the stock ORFS flow, sky130hd
export DESIGN_NAME = glevo_encoder
export DESIGN_NICKNAME = glevo_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(GLEVO_ROOT)/rtl/glevo_encoder.sv
export SDC_FILE = $(GLEVO_ROOT)/flow/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# ss at -40 C goes with the comparators' slowest decision at slow_cold, and ff at -40 C has the
# fastest flops of the kit's ff views, which is the harder case for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

export HOLD_SLACK_MARGIN = 0.1
