# the same pair twice, once in each order
says = "hardening.pairs.eghv_case: the pair ['Y', 'A'] is listed twice"

# lines of the committed rule table replaced for this case
[template]
"[hardening.pairs]" = "[hardening.pairs]\neghv_case = [[\"A\", \"Y\"], [\"Y\", \"A\"]]"
