# M2.a = 0.205 is on the grid, but not the kit's Metal2 width
says = "template.toml: kit_rules.\"M2.a\": 0.205 differs from the kit's 0.2 (Mn_a in"

# lines of the committed rule table replaced for this case
[template]
"\"M2.a\" = 0.20" = "\"M2.a\" = 0.205"
