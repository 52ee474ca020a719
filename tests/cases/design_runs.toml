# Papavol design runs outside CI: the crossings of the specification's ranges beyond its three corners
# (`signoff sim tests/cases/design_runs.toml BENCH --corner NAME`), and the block benches that no row
# holds (amp_op reads devices by name: run it with --schematic).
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

[[bench]]
name = "bias_trip"
deck = "benches/cell/bias_trip.sp"

[[bench]]
name = "bias_headroom"
deck = "benches/cell/bias_headroom.sp"

[[bench]]
name = "bias_pd"
deck = "benches/cell/bias_pd.sp"

[[bench]]
name = "bias_out"
deck = "benches/cell/bias_out.sp"

[[bench]]
name = "amp_op"
deck = "benches/cell/amp_op.sp"

# the supply dip, out of CI for its time (490 CPU-seconds at tt); the 1 ms VDD ramp is the default of
# wake_vdd_ramp in signoff/papavol.toml, whose rows in CI take the 20 us ramp
[[bench]]
name = "wake_vdd_dip"
deck = "benches/wake_vdd_dip.sp"
minutes = 20

[[bench]]
name = "bode"          # the datasheet's gain curves (make datasheet)
deck = "benches/bode.sp"

# the mute bench's 1 Hz DC figure against two operating points at +d and -d (tt)
[[bench]]
name = "mute_dc_check"
deck = "benches/cell/mute_dc_check.sp"
