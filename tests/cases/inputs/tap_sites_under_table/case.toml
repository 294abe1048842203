# the tap cell's recipe gives sites = 1, the rule table's tap.sites is 2
says = "eghv_case.py: sites: 1 differs from tap.sites = 2 in"

# lines of the committed rule table replaced for this case
[template]
"cell = \"eghv_tap\"" = "cell = \"eghv_case\""
"sites = 1" = "sites = 2"
