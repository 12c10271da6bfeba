# sheet test fixture: the project's configuration
include = "signoff/ppn10t.limits.toml"

[[cell]]
name = "ppn10t"
layout = "build/layout/ppn10t.gds"
schematic = "xschem/input.spice"

[[bench]]
name = "snm"
deck = "build/benches/snm.spice"

[[bench]]
name = "read"
deck = "build/benches/read.spice"
may_fail = ["t_fall"]

[[fault]]
name = "larger_lobe"
patch = "tests/faults/larger_lobe.patch"
command = "tclsh tests/all.tcl"
says = "failed: snm-lobes-right-smaller"

[[fault]]
name = "weak_write_access"
patch = "tests/faults/weak_write_access.patch"
fails = "spec:wsnm_nominal"

[[spec]]
name = "write_trip"
figure = "write_trip.vtrip"
cell = "ppn10t"
unit = "mV"
about = "write trip"
corners = ["tt", "fs"]
stretch = true

[[spec]]
name = "wsnm_at_rail"
figure = "snm.wsnm_at_rail"
cell = "ppn10t"
unit = "share"
about = "share of samples on the rail line"
corners = ["tt", "fs"]
samples = 4
statistic = "mean"
stretch = true
