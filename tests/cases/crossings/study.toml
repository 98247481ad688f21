include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ff_3v0_cold"
process = "ff"
vdd = 3.0
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 3.0
temp = 125
