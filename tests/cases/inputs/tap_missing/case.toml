# tap.cell names a cell that doesn't exist
says = "template.toml: tap.cell: no cell eghv_notap in"

# lines of the committed rule table replaced for this case
[template]
"cell = \"eghv_tap\"" = "cell = \"eghv_notap\""
