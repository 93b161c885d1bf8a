# The common part of a pair whose sides differ in area, which the two variables can't carry

[[pair]]
name  = "unequal"
cell  = "pga_ota"
a     = ["XM3"]
b     = ["XM4a"]
parts = ["difference", "common"]
