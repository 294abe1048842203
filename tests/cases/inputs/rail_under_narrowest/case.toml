# row.rail_width = 0.25, one step under what a rail contact needs
says = "template.toml: row.rail_width: 0.25 is under 0.26 um, a rail contact (Cnt.a) with its Metal1 endcap enclosure above and below it (M1.c1)"

# lines of the committed rule table replaced for this case
[template]
"rail_width = 0.44" = "rail_width = 0.25"
