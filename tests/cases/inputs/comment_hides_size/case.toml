# a ; comment that hides l= leaves the device without its length
says = "eghv_case.spice:4: XMN: w and l are needed"
