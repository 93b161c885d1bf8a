# The N input segment found from its ends, for the candidate tests, hand-written

[[segment]]
name = "n_found"
cell = "pga_rnet"
ends = ["inn", "vgn"]
