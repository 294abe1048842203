# ports on all four sides
set_io_pin_constraint -pin_names {west0 west1 west2} -region left:*
set_io_pin_constraint -pin_names {east0 east1 east2} -region right:*
set_io_pin_constraint -pin_names {north0 north1 north2 north3} -region top:*
set_io_pin_constraint -pin_names {south0 south1 south2 south3} -region bottom:*
