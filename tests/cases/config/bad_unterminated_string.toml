[[corner]]
name = "tt
