# a pair names net Q, which eghv_case doesn't have
says = "template.toml: hardening.pairs.eghv_case: Q in ['A', 'Q'] is no net of eghv_case"

# lines of the committed rule table replaced for this case
[template]
"[hardening.pairs]" = "[hardening.pairs]\neghv_case = [[\"A\", \"Q\"]]"
