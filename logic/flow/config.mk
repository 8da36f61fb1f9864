# pa_ctrl: stock flow settings
ifeq ($(LOGIC_DIR),)
  $(error LOGIC_DIR is not set: run tclsh logic/flow.tcl)
endif

export DESIGN_NAME     = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(LOGIC_DIR)/pa_ctrl.sv
export SDC_FILE        = $(LOGIC_DIR)/flow/pa_ctrl.sdc

# slang, built into yosys
export SYNTH_HDL_FRONTEND = slang

# both extremes, the platform's views
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1   # fast corner's hold, past the derate

# floorplan: the platform's TopMetal straps need a core over 54 um wide
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 18 18 92 92
export PLACE_DENSITY    = 0.60

# clock tree: Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fixed seed, three cores
export OR_SEED   = 7
export NUM_CORES = 3
