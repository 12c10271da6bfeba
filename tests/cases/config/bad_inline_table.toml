[[spec]]
name = "rbl_droop"
at = {temp 85}
