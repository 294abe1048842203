# m=1 is what the kit's symbols write, and builds
builds = true
