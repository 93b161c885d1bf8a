# One half of a device pair on shared nets, which extraction can't tell apart

[[single]]
name    = "load_half"
cell    = "pga_ota"
devices = ["XM4a"]
