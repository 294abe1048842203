# Cnt.a = 0.16 as the kit gives it, written 0.160
builds = true

# lines of the committed rule table replaced for this case
[template]
"\"Cnt.a\" = 0.16" = "\"Cnt.a\" = 0.160"
