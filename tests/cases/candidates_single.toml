# Unpaired devices and common parts for the candidate tests, hand-written

[[pair]]
name   = "input"
cell   = "pga_ota"
a      = ["XM1"]
b      = ["XM2"]
vary   = ["delvto"]
parts  = ["difference", "common"]

[[single]]
name    = "tail"
cell    = "pga_ota"
devices = ["XMT"]
vary    = ["delvto", "factuo"]

[[single]]
name    = "degeneration"
cell    = "pga_ota"
devices = ["XR10"]

[[single]]
name    = "chain"
cell    = "pga_ota"
devices = ["XR11", "XR12"]
