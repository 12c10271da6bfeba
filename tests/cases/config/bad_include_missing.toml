include = "nosuch.toml"
