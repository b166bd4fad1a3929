limits = "signoff/haste.limits.toml"
kit = "ihp-sg13g2
cells = ["sg13g2_inv_1"]
