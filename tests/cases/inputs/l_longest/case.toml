# l=0.58u on both devices, the longest gate that the 0.48 um gate pitch holds, builds
builds = true
