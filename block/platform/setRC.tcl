# wire RC from the technology LEF's own layer values
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
