# ring.width = 0.355 is drawn centred, and its half is off the grid
says = "template.toml: ring.width: 0.355 is drawn centred on the grid, so it must be a whole number of 0.01 um"

# lines of the committed rule table replaced for this case
[template]
"width = 0.36" = "width = 0.355"
