# The column's read and droop benches and the bitcell's leak bench on their mutated copies, which
# tests/sim/bench_states.test writes under build/bench_states; schematic runs.
kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27
[[cell]]
name = "ppn10t"
layout = "build/layout/ppn10t.gds"
schematic = "build/netlist/ppn10t.spice"
[[cell]]
name = "ppn10t_col16"
layout = "build/layout/ppn10t_col16.gds"
schematic = "xschem/ppn10t_col16.spice"
[[bench]]
name = "read"
deck = "build/bench_states/read.spice"
may_fail = ["t_fall"]

[[bench]]
name = "droop"
deck = "build/bench_states/droop.spice"

[[bench]]
name = "leak"
deck = "build/bench_states/leak.spice"
post = "tclsh habsize/leak.tcl"
