# amstick platform for OpenROAD-flow-scripts.
#
# A copy of the flow's sky130hs platform: the kit's technology LEF, routing tracks (make_tracks.tcl),
# RC setup (setRC.tcl), global-route setup (fastroute.tcl), extraction rules and power grid (pdn.tcl)
# are the sky130hs files, copied unchanged. The standard cells are the amstick cells instead of the
# kit's: their LEF, Liberty and GDS are copied into lef/, lib/ and gds/ of this folder by
# amstick.block.platform.build_platform().
#
# The library has inverters (am_inv_1, the tri-state am_einvp_1), a tap cell and a fill cell: no buffer, no
# tie cell, no flip-flop, no antenna diode. Variables of the sky130hs platform that name such cells are left
# out here; the flow steps that need them are listed in the block's report and on the unmet list.

export PROCESS = 130

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hs.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/amstick.lef

export LIB_FILES = $(PLATFORM_DIR)/lib/$(AMSTICK_LIBERTY) \
                     $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) \
                     $(ADDITIONAL_GDS)

export DONT_USE_CELLS +=

# Fill cells: the library's fill cell (amstick.cells), named in the design config (AMSTICK_FILL_CELLS)
export FILL_CELLS ?= $(AMSTICK_FILL_CELLS)

# No TIEHI_CELL_AND_PORT / TIELO_CELL_AND_PORT: the library has no tie cell.
# No MIN_BUF_CELL_AND_PORTS / ABC_DRIVER_CELL: the library has no buffer.
# No LATCH_MAP_FILE / CLKGATE_MAP_FILE / ADDER_MAP_FILE: the library has no such cells.

export MATCH_CELL_FOOTPRINT = 1

#--------------------------------------------------------
# Floorplan
#--------------------------------------------------------
export PLACE_SITE = unit

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Tap cells: the library's tap cell (amstick.cells; AMSTICK_TAP_CELL in the design config), placed by this
# platform's tapcell.tcl at the tap policy's distance (AMSTICK_TAP_MAX_DISTANCE, written into the design config
# from the tap policy).
export TAP_CELL_NAME = $(AMSTICK_TAP_CELL)
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

export MACRO_PLACE_HALO ?= 40 40

#---------------------------------------------------------
# Place
#---------------------------------------------------------
export PLACE_DENSITY ?= 0.50

#---------------------------------------------------------
# Route
#---------------------------------------------------------
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5

export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hs.lyt

export FILL_CONFIG = $(PLATFORM_DIR)/fill.json

export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

#---------------------------------------------------------
# IR drop
#---------------------------------------------------------
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = $(AMSTICK_TAP_CELL)*
