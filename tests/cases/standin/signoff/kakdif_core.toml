include = "signoff/kakdif_core.limits.toml"
