# the NMOS source is on its gate net A
builds = true
