export DESIGN_NAME = alu4_top
export DESIGN_NICKNAME = alu4
export PLATFORM = anvek

export VERILOG_FILES = $(DESIGN_DIR)/alu4.sv $(DESIGN_DIR)/alu4_top.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# the RTL that Icarus checks the routed block against; no cell is placed by hand
export REFERENCE = alu4
export DONT_TOUCH =

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4.8
export PLACE_DENSITY = 0.6
export SYNTH_HIERARCHICAL = 0
export USE_FILL = 0
