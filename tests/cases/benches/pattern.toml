# The pattern bench on the deck and array copies that tests/sim/pattern.test
# writes under build/pattern_cases; schematic runs.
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
name = "ppn10t_array8x8"
layout = "build/layout/ppn10t_array8x8.gds"
schematic = "build/pattern_cases/ppn10t_array8x8.spice"
[[bench]]
name = "pattern"
deck = "build/pattern_cases/pattern.spice"
