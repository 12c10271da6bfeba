# CELLX sign-off, a small configuration in the same subset
include = "limits.toml"

[[cell]]
name = "cellx"
layout = "build/layout/cellx.gds"

[[bench]]
name = "snm"
deck = "build/benches/snm.spice"
post = "tclsh habsize/snm.tcl \"bench\""

[[bench]]
name = "trip"
deck = "build/benches/trip.spice"

[[bench]]
name = "hand"
cell = "cellx"
command = "tclsh habsize/hand.tcl bench"

[[spec]]
name = "trip"
figure = "trip.vtrip"
cell = "cellx"
unit = "mV"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "hand_trip"
figure = "hand.vtrip"
cell = "cellx"
