# the tap cell's recipe gives sites = 2, as the rule table's tap.sites does
builds = true

# lines of the committed rule table replaced for this case
[template]
"cell = \"eghv_tap\"" = "cell = \"eghv_case\""
"sites = 1" = "sites = 2"
