include = "limits.toml"

[[corner]]
name = "tt"
process = "ff"
