# Anvek platform for OpenROAD-flow-scripts, generated under build/platform by `make platform`:
# the kit's technology LEF, the project's committed cell LEF and Liberty, the cells' GDS, and these
# scripts
export PROCESS = ihp-sg13g2
export KIT_ROOT := $(PDK_ROOT)/ihp-sg13g2
export ORFS_KIT := $(FLOW_HOME)/platforms/ihp-sg13g2

export TECH_LEF = $(KIT_ROOT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/anvek_site.lef
export ADDITIONAL_LEFS = $(filter-out $(SC_LEF),$(wildcard $(PLATFORM_DIR)/lef/*.lef))
# synthesis and repair at the locked corner where setup is worst
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/anvek_typ_3p3V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/anvek_slow_3p0V_125C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

# physical cells; one tie cell gives both constants
export FILL_CELLS = an_fill4 an_fill1
export TIEHI_CELL_AND_PORT = an_tie HI
export TIELO_CELL_AND_PORT = an_tie LO
export SKIP_REPAIR_TIE_FANOUT = 1
export MIN_BUF_CELL_AND_PORTS = an_buf_x4 A X
export ABC_DRIVER_CELL = an_buf_x4
export ABC_LOAD_IN_FF = 6.0
export DONT_USE_CELLS = an_tap an_fill4 an_fill1
export SYNTH_HDL_FRONTEND = slang

# rows on the project's site; the rings are the taps, so no tap insertion
export PLACE_SITE = anvek_site
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PLACE_DENSITY ?= 0.6

# routing and parasitics: the kit's layers and ORFS's RC patterns for them
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export SET_RC_TCL = $(ORFS_KIT)/setRC.tcl
export FASTROUTE_TCL = $(ORFS_KIT)/fastroute.tcl
export RCX_RULES = $(ORFS_KIT)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(ORFS_KIT)/sg13g2.lyt
export GDS_LAYER_MAP = $(ORFS_KIT)/sg13g2.map

export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
