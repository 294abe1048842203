# a pair that names a supply
says = "hardening.pairs.eghv_case: VSS in ['Y', 'VSS'] is a supply"

# lines of the committed rule table replaced for this case
[template]
"[hardening.pairs]" = "[hardening.pairs]\neghv_case = [[\"Y\", \"VSS\"]]"
