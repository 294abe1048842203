# Cnt.a = 0.163 is off the kit's 5 nm grid
says = "template.toml: kit_rules.\"Cnt.a\": 0.163 is off the 0.005 um grid"

# lines of the committed rule table replaced for this case
[template]
"\"Cnt.a\" = 0.16" = "\"Cnt.a\" = 0.163"
