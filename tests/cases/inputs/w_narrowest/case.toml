# w=0.30u, the rule table's narrowest device, builds
builds = true
