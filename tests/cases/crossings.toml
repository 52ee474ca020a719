# Papavol: the crossings of the specification's ranges beyond its three corners, for one run of each
# block's shortest bench outside CI (`signoff sim tests/cases/crossings.toml BENCH --corner NAME`).
include = "signoff/papavol.toml"

[[corner]]
name = "ss_hv"       # slow and cold at the highest supply
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_lv"       # fast and hot at the lowest supply
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_lowrc"    # slow devices, low R and C
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc"   # fast devices, high R and C
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
