[[corner]]
name = "tt"

[[table]]
name = "t"
