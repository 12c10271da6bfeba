[[corner]]
name = "tt"

[corner]
name = "ss"
