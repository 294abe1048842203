# row.rail_width = 0.26, a rail contact with the Metal1 endcap enclosure above and below
builds = true

# lines of the committed rule table replaced for this case
[template]
"rail_width = 0.44" = "rail_width = 0.26"
