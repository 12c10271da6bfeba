# CELLX, one deck bench and one command bench
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "trip"
deck = "build/benches/trip.spice"

[[bench]]
name = "hand"
command = "tclsh habsize/hand.tcl bench"

[[spec]]
name = "trip"
figure = "trip.vtrip"
cell = "cellx"

[[spec]]
name = "hand_trip"
figure = "hand.vtrip"
cell = "cellx"
