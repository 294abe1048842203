# pins.access_points = 0 would let a pin that the router can't reach build
says = "template.toml: pins.access_points: expected a whole number of at least 1, got 0"

# lines of the committed rule table replaced for this case
[template]
"access_points = 2" = "access_points = 0"
