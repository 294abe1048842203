# a form feed in the title line does not shift the line numbers
says = "eghv_case.spice:5: XMP: ng=0 gives no gate"
