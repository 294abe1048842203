# says: not TOML
[library]
cells = ["eghv_inv_1", "eghv_tap"
layout = "build/gds/{cell}.gds"
