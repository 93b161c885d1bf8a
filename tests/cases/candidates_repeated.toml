# One segment listed twice under two names, which must be refused

[[segment]]
name  = "n_input"
cell  = "pga_rnet"
units = ["XR3", "XR4", "XR5"]
ends  = ["inn", "vgn"]

[[segment]]
name = "n_found"
cell = "pga_rnet"
ends = ["inn", "vgn"]
