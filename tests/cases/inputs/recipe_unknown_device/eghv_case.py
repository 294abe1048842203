nmos = ["XMN"]
pmos = ["XMQ:flip"]
function = {"Y": "!A"}
