# hvrows test block: make block runs it with HVROWS set to the repository
export DESIGN_NAME = block
export DESIGN_NICKNAME = block
export PLATFORM = hvrows
export PLATFORM_DIR = $(HVROWS)/build/platform

export SYNTH_NETLIST_FILES = $(HVROWS)/block/block.v
export SDC_FILE = $(HVROWS)/block/block.sdc
export IO_CONSTRAINTS = $(HVROWS)/block/io.tcl

# Core x on the 0.48 um pin grid, and y margins of whole rows, because the core
# snaps to rows counted from the die origin.
export DIE_AREA = 0 0 81.6 70.56
export CORE_AREA = 9.6 10.08 72.0 60.48

export OR_SEED = 1
export PLACE_DENSITY = 0.60

# 1.2 V inputs as PORT:SIDE:ROW. Each enters through a level shifter placed FIRM at the start of
# its row, in the floorplan step, and the rows that hold one get a VDDL wire.
export VDDL_INPUTS = south0:bottom:ROW_0 west0:left:ROW_1 west1:left:ROW_3 north0:top:ROW_4
export POST_TAPCELL_TCL = $(HVROWS)/block/shifters.tcl
