# Calibration logic, ASAP7 stock flow

export PLATFORM    = asap7
export DESIGN_NAME = dll_logic
export DESIGN_NICKNAME = dll_logic

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dll_ctrl.sv $(PROJECT_ROOT)/rtl/dll_regs.sv \
	$(PROJECT_ROOT)/rtl/dll_cdc.sv $(PROJECT_ROOT)/rtl/dll_logic.sv
export SYNTH_HIERARCHICAL = 0

# Leave the adders to ABC instead of the kit's half and full adder cells
# OpenROAD's hold repair after the clock tree stops on a half adder's SN pin (ODB-1200 in
# InsertBufferBeforeLoads, OpenROAD issue 10213), so no HAxp5 cell may reach it.
export ADDER_MAP_FILE =
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Offer LVT beside RVT to the repair
# The sampler's inputs arrive half a clk_lg period late, and their edge count to hold_q needs
# about 1 ns at the slow corner on RVT alone.
export ASAP7_USE_VT = RVT LVT

# Synthesise at the slow corner, repair both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 25
export SETUP_SLACK_MARGIN = 100

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export NUM_CORES ?= 2
