include = "signoff/absent.limits.toml"
