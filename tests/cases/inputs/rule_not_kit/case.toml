# Cnt.b = 0.175 is on the grid, but under the kit's contact space
says = "template.toml: kit_rules.\"Cnt.b\": 0.175 differs from the kit's 0.18 (Cnt_b in"

# lines of the committed rule table replaced for this case
[template]
"\"Cnt.b\" = 0.18" = "\"Cnt.b\" = 0.175"
