nmos = ["XMN"]
pmos = ["XMP"]
