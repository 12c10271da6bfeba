# rows of the PPN10T specification that bound the study's figures, and the area row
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

[[corner]]
name = "sf"
process = "sf"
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
about = "hold SNM, WL and RWL low"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"

[[spec]]
name = "rsnm"
figure = "snm.rsnm"
cell = "ppn10t"
min = 150
unit = "mV"
about = "read SNM, RWL high and RBL precharged"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"

[[spec]]
name = "wsnm"
figure = "snm.wsnm"
cell = "ppn10t"
min = 150
unit = "mV"
about = "write SNM from the butterfly, WL high"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"

[[spec]]
name = "read_delay"
figure = "read.tread"
cell = "ppn10t_col16"
max = 1.0
unit = "ns"
about = "RWL rising to RBL at VDD-50 mV, 16 cells on RBL"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40

[[spec]]
name = "rbl_droop"
figure = "droop.droop"
cell = "ppn10t_col16"
max = 50
unit = "mV"
about = "RBL droop 10 ns into a read of '1', the other 15 cells holding '0'"
corners = ["ff"]
reason = "the specification sets this row at the fast corner and 85 C only"
at = {temp = 85}
samples = 40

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
about = "write SNM with nominal devices, the corner table beside the mismatch row"
corners = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name = "read_delay_nominal"
figure = "read.tread"
cell = "ppn10t_col16"
max = 1.0
unit = "ns"
about = "read delay with nominal devices, the corner table beside the mismatch row"
corners = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name = "retention_0v6"
figure = "snm.hsnm_0v6"
cell = "ppn10t"
min = 0
unit = "mV"
about = "hold SNM at 0.6 V, data retained"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"
stretch = true

[[spec]]
name = "hsnm_0v9"
figure = "snm.hsnm_0v9"
cell = "ppn10t"
min = 150
unit = "mV"
about = "the same as hsnm, at 0.9 V"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"
stretch = true

[[spec]]
name = "rsnm_0v9"
figure = "snm.rsnm_0v9"
cell = "ppn10t"
min = 150
unit = "mV"
about = "the same as rsnm, at 0.9 V"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"
stretch = true

[[spec]]
name = "wsnm_0v9"
figure = "snm.wsnm_0v9"
cell = "ppn10t"
min = 150
unit = "mV"
about = "the same as wsnm, at 0.9 V"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
statistic = "3sigma"
stretch = true

[[spec]]
name = "read_delay_0v9"
figure = "read.tread_0v9"
cell = "ppn10t_col16"
max = 1.0
unit = "ns"
about = "the same as read_delay, at 0.9 V"
corners = ["tt", "ss", "ff", "sf", "fs"]
samples = 40
stretch = true

[[spec]]
name = "rbl_droop_0v9"
figure = "droop.droop_0v9"
cell = "ppn10t_col16"
max = 50
unit = "mV"
about = "the same as rbl_droop, at 0.9 V"
corners = ["ff"]
reason = "the specification sets this row at the fast corner and 85 C only"
at = {temp = 85}
samples = 40
stretch = true
