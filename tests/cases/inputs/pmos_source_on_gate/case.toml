# the PMOS source is on its gate net A
builds = true
