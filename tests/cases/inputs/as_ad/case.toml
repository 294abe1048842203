# as= and ad= are refused rather than dropped
says = "eghv_case.spice:5: XMP: parameter as= is not read"
