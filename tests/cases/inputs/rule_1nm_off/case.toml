# Cnt.a = 0.161 is 1 nm off the grid
says = "kit_rules.\"Cnt.a\": 0.161 is off the 0.005 um grid"

# lines of the committed rule table replaced for this case
[template]
"\"Cnt.a\" = 0.16" = "\"Cnt.a\" = 0.161"
