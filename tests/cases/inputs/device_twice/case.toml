# a second XMN line
says = "eghv_case.spice:5: device XMN is defined twice, first on line 4"
