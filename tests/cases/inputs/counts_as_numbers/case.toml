# ng=1.0 and m=1.0 are whole numbers written as SPICE numbers
builds = true
