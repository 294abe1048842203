source $::env(PLATFORM_DIR)/keep.tcl

# A block with only virtual clocks has no tree to build, and clock_tree_synthesis stops
# without a buffer in the library, so it is replaced by a note.
set sources 0
foreach clock [all_clocks] {
  incr sources [llength [get_property $clock sources]]
}
if { $sources == 0 } {
  rename clock_tree_synthesis {}
  proc clock_tree_synthesis { args } {
    puts "clock_tree_synthesis not run: no clock has a source in the block"
  }
}
