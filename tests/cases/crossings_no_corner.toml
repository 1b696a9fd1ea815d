include = "signoff/dldo.limits.toml"
