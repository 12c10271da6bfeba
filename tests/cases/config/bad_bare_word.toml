[[spec]]
name = "hsnm"
stretch
