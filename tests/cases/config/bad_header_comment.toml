[[corner]] # typical
name = "tt"
