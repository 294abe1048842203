# a two-stage buffer with each inverter's NMOS and PMOS in rings of their own, parted by tie columns
builds = true
