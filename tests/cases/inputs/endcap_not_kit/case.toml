# M2.c1 = 0.045, a rule that the kit's rule table lacks and its maximal deck describes
says = "template.toml: kit_rules.\"M2.c1\": 0.045 differs from the kit's 0.05 (M2.c1 in"

# lines of the committed rule table replaced for this case
[template]
"\"M2.c1\" = 0.05" = "\"M2.c1\" = 0.045"
