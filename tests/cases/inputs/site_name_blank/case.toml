# a site name with a blank, which LEF can't hold
says = "template.toml: site.name: expected a name of letters, digits and underscores, got 'eghv Site'"

# lines of the committed rule table replaced for this case
[template]
"name = \"eghvSite\"" = "name = \"eghv Site\""
