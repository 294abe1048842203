# net Z joins drain and source of XMN and nothing else
says = "eghv_case.spice:4: XMN: net Z reaches no device but XMN; it goes nowhere"
