include = "signoff/kakdif_core_rows.toml"
