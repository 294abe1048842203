# tap.cell names the inverter
says = "template.toml: tap.cell: eghv_case is no tie cell"

# lines of the committed rule table replaced for this case
[template]
"cell = \"eghv_tap\"" = "cell = \"eghv_case\""
