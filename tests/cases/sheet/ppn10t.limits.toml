# sheet test fixture: a small specification in the locked file's form
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[spec]]
name = "hsnm"
figure = "snm.hsnm"
cell = "ppn10t"
min = 150
unit = "mV"
about = "hold SNM"
corners = ["tt", "fs"]
samples = 4
statistic = "3sigma"

[[spec]]
name = "rsnm"
figure = "snm.rsnm"
cell = "ppn10t"
min = 150
unit = "mV"
about = "read SNM"
corners = ["tt", "fs"]
samples = 4
statistic = "3sigma"

[[spec]]
name = "wsnm"
figure = "snm.wsnm"
cell = "ppn10t"
min = 150
unit = "mV"
about = "write SNM"
corners = ["tt", "fs"]
samples = 4
statistic = "3sigma"

[[spec]]
name = "read_delay"
figure = "read.tread"
cell = "ppn10t"
max = 1.0
unit = "ns"
about = "read delay"
corners = ["tt", "fs"]
samples = 4

[[spec]]
name = "area"
figure = "ppn10t.area_um2"
max = 25
unit = "um2"
about = "bitcell bounding box"

[[spec]]
name = "wsnm_nominal"
figure = "snm.wsnm"
cell = "ppn10t"
min = 150
unit = "mV"
about = "write SNM, nominal devices"
corners = ["tt", "fs"]

[[spec]]
name = "hold_leakage"
figure = "leak.ileak"
cell = "ppn10t"
unit = "pA"
about = "hold leakage"
at = {temp = [25, 125]}
stretch = true

[[spec]]
name = "pattern_0v9"
figure = "pattern.errors_0v9"
cell = "ppn10t"
max = 0
unit = "bits"
about = "pattern at 0.9 V"
corners = ["tt", "fs"]
stretch = true

[[spec]]
name = "read_delay_0v9"
figure = "read.tread_0v9"
cell = "ppn10t"
max = 1.0
unit = "ns"
about = "read delay at 0.9 V"
corners = ["tt", "fs"]
samples = 4
stretch = true
