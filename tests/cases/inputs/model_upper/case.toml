# upper-case model names, as SPICE reads names in any case
builds = true
