export DESIGN_NAME = comparator_top
export DESIGN_NICKNAME = comparator
export PLATFORM = anvek

export VERILOG_FILES = $(DESIGN_DIR)/comparator.sv $(DESIGN_DIR)/comparator_top.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# the RTL that Icarus checks the routed block against, and the cells placed by hand
export REFERENCE = comparator
export DONT_TOUCH = gt_buffer gt_driver eq_inverter eq_driver tie lt_gate tap fill

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4.8
export PLACE_DENSITY = 0.6
export SYNTH_HIERARCHICAL = 0
export USE_FILL = 0
