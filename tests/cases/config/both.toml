[[spec]]
name = "hsnm"
figure = "snm.hsnm"
min = 150

[[spec]]
name = "hsnm_ceiling"
figure = "snm.hsnm"
max = 600
