# after a + line the error names the line where the faulty statement starts
says = "eghv_case.spice:6: XMP: ng=0 gives no gate"
