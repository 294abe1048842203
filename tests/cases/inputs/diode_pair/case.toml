# a diode-connected PMOS mirrored into a diode-connected NMOS load
builds = true
