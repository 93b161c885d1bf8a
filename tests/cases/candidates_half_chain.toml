# One resistor of a series chain, whose inner net extraction renames

[[single]]
name    = "chain_half"
cell    = "pga_ota"
devices = ["XR11"]
