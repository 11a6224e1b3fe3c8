# ORFS design configuration of the prescaler, sky130hd
# PROJECT_ROOT is set by benches/flow.py.
export DESIGN_NAME = prescaler
export PLATFORM = sky130hd

# The flow places and routes the netlist of scripts/synth_prescaler.ys (make
# prescaler), the one that the whole-filter runs simulate, and skips its own
# synthesis. VERILOG_FILES is then only a dependency.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/prescaler.sv
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/prescaler.v
export SDC_FILE = $(PROJECT_ROOT)/flow/prescaler.sdc

# floorplan
# The logic is 18 cells (275 um2), so the die is sized for the power straps
# (27 um pitch on met4 and met5) rather than for the logic.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.3

# repair at both timing corners
# The stock flow times the typical Liberty alone unless it is given corners.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
