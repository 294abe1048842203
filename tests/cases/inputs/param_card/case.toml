# .param is not read
says = "eghv_case.spice:4: .param is not read"
