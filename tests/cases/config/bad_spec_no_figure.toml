[[spec]]
name = "hsnm"
min = 150
