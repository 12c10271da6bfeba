include = "bad_include_self.toml"
