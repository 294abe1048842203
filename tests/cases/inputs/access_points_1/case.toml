# pins.access_points = 1 builds
builds = true

# lines of the committed rule table replaced for this case
[template]
"access_points = 2" = "access_points = 1"
