include = "signoff/tyresamplebank.limits.toml"
