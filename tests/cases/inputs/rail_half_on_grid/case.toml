# row.rail_width = 0.46 is a whole number of 0.01 um
builds = true

# lines of the committed rule table replaced for this case
[template]
"rail_width = 0.44" = "rail_width = 0.46"
