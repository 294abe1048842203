# 1um and 450n are read as SPICE reads them, 1e-6 and 4.5e-7
builds = true
