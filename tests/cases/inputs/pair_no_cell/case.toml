# a pair for a cell that doesn't exist
says = "template.toml: hardening.pairs.eghv_nocell: no cell eghv_nocell in"

# lines of the committed rule table replaced for this case
[template]
"[hardening.pairs]" = "[hardening.pairs]\neghv_nocell = [[\"A\", \"Y\"]]"
