# l=0.455u is an odd number of grid steps; the gate is drawn with the odd step on its right
builds = true
