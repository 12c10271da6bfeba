[[spec]]
name = "hsnm"
corners = ["tt" "ss"]
