# Candidates for the candidate tests, hand-written

[[pair]]
name = "input"
cell = "pga_ota"
a    = ["XM1"]
b    = ["XM2"]

[[pair]]
name = "load"
cell = "pga_ota"
a    = ["XM3"]
b    = ["XM4a", "XM4b"]
vary = ["delvto"]

[[pair]]
name = "degeneration"
cell = "pga_ota"
a    = ["XR9"]
b    = ["XR10"]

[[segment]]
name  = "p_input"
cell  = "pga_rnet"
units = ["XR1", "XR2"]

[[segment]]
name  = "n_input"
cell  = "pga_rnet"
units = ["XR3", "XR4", "XR5"]
ends  = ["inn", "vgn"]

[[excluded]]
devices = ["xota.XMT"]
reason  = "tail source, common to both sides"
