# row.rail_width = 0.445
says = "template.toml: row.rail_width: 0.445 is drawn centred"

# lines of the committed rule table replaced for this case
[template]
"rail_width = 0.44" = "rail_width = 0.445"
