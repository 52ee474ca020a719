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

# the supply cases of reviews R9 and R17: 20 to 60 minutes a corner, kept out of CI (signoff/pending)
[[bench]]
name = "wake_vdd_ramp"
deck = "benches/wake_vdd_ramp.sp"
minutes = 150

[[bench]]
name = "wake_vdd_dip"
deck = "benches/wake_vdd_dip.sp"
minutes = 60

[[spec]]
name = "ramp_mute_early"
about = "review R9: MUTE low while VDD is above 1 V and before BOK (1) or never (0), VDD ramped with PD low"
figure = "wake_vdd_ramp.mute_early"
max = 0
unit = ""

[[spec]]
name = "ramp_mute_count"
about = "review R9: MUTE's release after BOK's rise, VDD ramped with PD low (the sequence is 14 clocks)"
figure = "wake_vdd_ramp.mute_after_bok_us"
min = 13
unit = "us"

[[bench]]
name = "bode"          # the datasheet's gain curves (make datasheet)
deck = "benches/bode.sp"
