# The laneslice platform for OpenROAD-flow-scripts. make platform assembles it in build/platform/laneslice from
# these files, the kit's technology files of its ihp-sg13g2 platform, and our LEF, Liberty and GDS; it holds no
# kit cell.
export PROCESS = ihp-sg13g2

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/laneslice.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/laneslice_tt.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/laneslice_tt.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/laneslice_ss.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

# rows of our own site, and the cells that fill them
export PLACE_SITE = laneslice_site
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
# FILL, one site of rails and wells, goes into every gap before routing (fill.tcl, after the detailed placement
# of the CTS step, which places no clock here), so the flow's fill step after routing has nothing to add
export LANESLICE_FILL_CELLS = FILL
export FILL_CELLS =
export DONT_USE_CELLS = TAP FILL

# The library's buffer (BUF_X2) and tie cell (TIE) go only where the structural netlist puts them, so every step
# that adds cells stays off. With REMOVE_ABC_BUFFERS the floorplan removes buffers instead of repairing timing, and
# it passes over the netlist's BUF_X2, which dont_touch.tcl has marked before it runs.
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export REMOVE_ABC_BUFFERS = 1
export TIEHI_CELL_AND_PORT =
export TIELO_CELL_AND_PORT =
export MIN_BUF_CELL_AND_PORTS =
# nor a diode, so antenna repair has nothing to insert
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# routing: Metal2 to Metal5 for signals, Metal1 for the rails and cell wiring
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
