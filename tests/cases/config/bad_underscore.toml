[[spec]]
name = "hsnm"
samples = 1_000
