# a pair of two real nets is read and builds
builds = true

# lines of the committed rule table replaced for this case
[template]
"[hardening.pairs]" = "[hardening.pairs]\neghv_case = [[\"A\", \"Y\"]]"
