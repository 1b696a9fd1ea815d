include = "signoff/dldo.limits.toml"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
