[[corner]]
name = "tt"
vdd = 1.2
vdd = 0.9
