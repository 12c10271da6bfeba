# CELLX limits, read ahead of the file that includes them
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = -40  # cold

[[spec]]
name = "hsnm"
figure = "snm.hsnm"
cell = "cellx"
min = 150
corners = ["tt", "ss"]
at = {temp = [25, 50], vdd = 0.9}

[[spec]]
name = "read_delay"
figure = "read.tread"
cell = "cellx_col16"
max = 1.0

[[spec]]
name = "area"
figure = "cellx.area_um2"
max = 25

[[spec]]
name = "wsnm"
figure = "snm.wsnm"
cell = "cellx"
min = 150

[[spec]]
name = "wsnm_nominal"
figure = "snm.wsnm"
cell = "cellx"
min = 140
samples = 1
stretch = false
