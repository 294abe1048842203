# outputs on all four sides; block/shifters.tcl places the 1.2 V inputs
set_io_pin_constraint -pin_names {west2} -region left:*
set_io_pin_constraint -pin_names {east0 east1 east2 east3 east4} -region right:*
set_io_pin_constraint -pin_names {north1 north2 north3 north4} -region top:*
set_io_pin_constraint -pin_names {south1 south2 south3 south4} -region bottom:*
