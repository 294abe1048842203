# The block is placed as written: no instance or net is added, removed or resized. The
# library has no buffer yet, and repair_design stops without one, so it is not run.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
proc repair_design_helper { } {
  puts "repair_design not run: the netlist is kept as written"
}
