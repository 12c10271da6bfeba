[[spec]]
name = "hsnm"
figure = "snm.hsnm"
corners = [
  "tt",
  "ss",
]
