export DESIGN_NAME = comparator_top
export DESIGN_NICKNAME = comparator
export PLATFORM = anvek

export VERILOG_FILES = $(BLOCK_DIR)/comparator.sv $(BLOCK_DIR)/comparator_top.sv
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4.8
export PLACE_DENSITY = 0.6
export SYNTH_HIERARCHICAL = 0
export USE_FILL = 0
