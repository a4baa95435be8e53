export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
FLOW_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the project's own synthesis, which keeps the state encoding and the clock gate
export SYNTH_NETLIST_FILES = $(FLOW_PROJECT)/build/sequencer/sequencer.v
export SDC_FILE = $(FLOW_PROJECT)/flow/sequencer.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# A buffer on the clk port would toggle in power-down, ahead of the clock gate.
export DONT_BUFFER_PORTS = 1
