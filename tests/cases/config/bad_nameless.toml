[[corner]]
process = "tt"
