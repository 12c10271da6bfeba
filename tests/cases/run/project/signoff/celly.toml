# CELLY, no row of its own
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "trip"
deck = "build/benches/trip.spice"

[[spec]]
name = "trip"
figure = "trip.vtrip"
cell = "cellx"
