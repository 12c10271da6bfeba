[[corner]]
name = "tt"
at = {temp = 27, temp = 85}
