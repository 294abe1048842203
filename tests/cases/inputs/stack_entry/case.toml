# channel.bottom = 4 leaves too little room for the NMOS
says = "channel.bottom: the NMOS band of 0.85 um is under 1.00 um"

# lines of the committed rule table replaced for this case
[template]
"bottom = 5\ntop" = "bottom = 4\ntop"
