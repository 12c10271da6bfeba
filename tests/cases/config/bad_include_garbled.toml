include = "bad_array.toml"

[[corner]]
name = "tt"
