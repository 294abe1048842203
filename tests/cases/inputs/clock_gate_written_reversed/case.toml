# the clock gate with its function written the other way round
builds = true
