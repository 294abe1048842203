# the tap cell's recipe gives sites = 83, the rule table's tap.sites is 1
says = "eghv_case.py: sites: 83 differs from tap.sites = 1 in"

# lines of the committed rule table replaced for this case
[template]
"cell = \"eghv_tap\"" = "cell = \"eghv_case\""
