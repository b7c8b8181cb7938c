export PROCESS = 130

# the kit's technology LEF and RC settings, copied from the flow's sky130hd platform at run time
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/brick7.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/brick7__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

# the delay cells, the C-element and the flip-flop are never used to map logic
export DONT_USE_CELLS = brick7__dly2_1 brick7__dly2_2 brick7__cel2_1 brick7__dff_1
export FILL_CELLS = brick7__fill_1 brick7__fill_2 brick7__fill_4 brick7__fill_8

export MIN_BUF_CELL_AND_PORTS = brick7__buf_1 A X
export CTS_BUF_CELL = brick7__buf_2
export ABC_DRIVER_CELL = brick7__buf_1
export TIEHI_CELL_AND_PORT = brick7__tie_1 HI
export TIELO_CELL_AND_PORT = brick7__tie_1 LO

export PLACE_SITE = brick7_site
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = brick7__tap_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES = VDD 1.8
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = met1
