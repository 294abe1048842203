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
export PLACE_DENSITY = 0.45
