# widths of an odd number of grid steps, which put the contact column half a step off the grid before it was
# snapped
builds = true
