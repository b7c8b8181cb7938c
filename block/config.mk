export DESIGN_NAME = brick7_block
export DESIGN_NICKNAME = brick7_block
export PLATFORM = brick7
export PLATFORM_DIR = $(BRICK7_ROOT)/build/platform

# the netlist is structural already, so it is the synthesis result as it stands
export VERILOG_FILES = $(BRICK7_ROOT)/block/brick7_block.v
export SYNTH_NETLIST_FILES = $(BRICK7_ROOT)/block/brick7_block.v
export SDC_FILE = $(BRICK7_ROOT)/block/constraint.sdc

# fixed die and core, the core a whole number of sites (108) and rows (15)
export DIE_AREA = 0 0 60 48.08
export CORE_AREA = 5.06 7.14 54.74 42.84

export OR_SEED = 7

# every instance of the netlist is kept as it is: no buffers on the ports, and none taken out,
# neither by the repair steps nor by timing-driven placement, which starts by removing buffers
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_BUFFER_REMOVAL = 1
export GPL_TIMING_DRIVEN = 0
export PLACE_DENSITY = 0.45
export EQUIVALENCE_CHECK = 0
